* Corvale post-divider: divider core, restart, gate and the undivided feedback replica

.subckt post_divider dl_out ratio1 ratio0 restart gate ref_pd clk_pre fb_pd vdd vss
xcore dl_out ratio1 ratio0 run gate clk_pre dl_out_b vdd vss pdiv_core
xrestart ref_pd fb_pd dl_out_b restart run vdd vss pdiv_restart

* replica of the divide-by-1 path, out_buffer with the tile load, and the ref_pd path of ref_buffer
xreplica dl_out dl_out_b replica_pre vdd vss pdiv_replica
xbuffer replica_pre replica_pin vdd vss out_buffer
cpin replica_pin vss {20f*cap_scale}
xrefcopy replica_pin fb_pd vdd vss pdiv_refcopy
.ends post_divider

* Corvale post-divider: divider core, restart, gate and the undivided feedback replica

.subckt post_divider dl_out ratio1 ratio0 restart gate ref_pd clk_pre fb_pd vdd vss
xcore dl_out ratio1 ratio0 run gate clk_pre dl_out_b vdd vss pdiv_core
xrestart ref_pd fb_pd dl_out_b restart run vdd vss pdiv_restart

* replica of the divide-by-1 path and of out_buffer; refcopy holds the tile load's copy and the ref_pd path
xreplica dl_out dl_out_b replica_pre vdd vss pdiv_replica
xbuffer replica_pre replica_pin vdd vss out_buffer
xrefcopy replica_pin fb_pd vdd vss pdiv_refcopy
.ends post_divider

Reference buffer, post-divider and output buffer
================================================

These three blocks sit at the edges of the clock path. The reference buffer
squares up the shared 400 MHz reference for the loop, the post-divider turns the
delay line's output (dl_out) into the tile clock at 1, 1/2 or 1/4 of the DCO
frequency, and the output buffer drives the 20 fF tile load. The post-divider
also carries the undivided replica branch (fb_pd) that the phase detector
compares with ref_pd, so the loop aligns clk_out at the pin with ref_in at the
pin.

Reference buffer
----------------

ref_in feeds two inverter pairs. One pair (3 and 8 fins) drives ref_clk, which
clocks the rotational detector's four flops, the logic and the post-divider
restart. The other pair (3 and 4 fins) drives ref_pd into the phase detector.
ref_pd has its own pair so that the ref_clk load never shows up in the phase
comparison, and the replica branch holds an exact copy of this pair
(pdiv_refcopy). The two must be changed together.

============  =========  ===============================================
Port          Direction  Function
============  =========  ===============================================
ref_in        in         reference pin, 50 ohm source, 20 ps edges
ref_clk       out        reference clock for the detector and logic
ref_pd        out        phase detector reference input (same load as fb_pd)
vdd, vss      supply
============  =========  ===============================================

Post-divider
------------

The post-divider is a SPICE level (post_divider) over three leaves: the divider
core (pdiv_core), the replica of its output path (pdiv_replica) and the copy of
the ref_pd path (pdiv_refcopy). The replica also uses an out_buffer instance
loaded with 20 fF, like clk_out.

The retiming element is a double-edge flop built from two dynamic latches and a
clocked output mux. The rise latch (rise_b) is transparent while dl_out is low
and the fall latch (fall_b) while dl_out is high, and q follows the rise latch
while dl_out is high and the fall latch while it is low. Because a latch is
never selected while it is transparent, every rising edge of q is launched the
same way in every ratio: the mux switches on dl_out_b with rise = 1 and
fall = 0 already settled. The ratio only changes what is loaded into the
latches:

=====  ======  ==============================  =================
ratio  Divide  rise latch loads                fall latch loads
=====  ======  ==============================  =================
0      1       1                               0
1      2       not q                           q
2, 3   4       not last (q one edge earlier)   q
=====  ======  ==============================  =================

In divide by 1, q is dl_out through two stages. In divide by 2 and 4, q changes
only on rising edges of dl_out and the fall latch simply holds it through the
low phase. Ratio code 3 runs as divide by 4. The divide-by-2 and divide-by-4
feedback (q and last) is taken from fall_b rather than q_b, so the ratio switch
does not change the load on the output path.

restart is synchronous. While it is high the rise latch loads 0 and, one edge
later, the last flop clears, so the first rising dl_out edge after restart falls
gives the first rising edge of q in every ratio. The logic times the release to
pick that edge. restart is not synchronised to dl_out, so a release within the
latch's setup window can give a short pulse on q. This happens only while the
output is gated, unless the register bit that keeps the output running during
relock is set.

A restart timed by the logic alone is not enough at divide by 2 and 4. With N
even, the reference's falling edge has the same phase against the DCO edges as
its rising edge, and the clock-tree and output-cell delays move with corner, so
the restart can be taken one DCO edge early or late while the detector, which
watches the undivided replica, still reports lock. The rule for the next
version is that the logic only arms the restart, and the post-divider takes the
rising edge of ref_pd with falling edges of fb_pd and starts a fixed DCO count
later. That circuit and its bench at ratios 2 and 4 are not built yet.

The gate follows the flop. gate is latched while q is low and ANDed with q
(a latch and a NOR of q_b and gate_b), so a gate change at any phase only takes
effect between output pulses. clk_pre therefore never carries a runt, and the
replica tap is ahead of the gate so fb_pd keeps running while clk_out is held
low.

The replica branch copies the core's path from dl_out_b to clk_pre in divide by
1 with the gate open (the mux, q_b inverter and NOR), then an out_buffer with
20 fF and the ref_pd pair of the reference buffer. dl_out_b is shared with the
core, so the clock inverter is a common path. Three tied-off devices on the
replica's q and q_b stand for the core's latch loads on those nodes. When the
detector lines up fb_pd with ref_pd, the reference buffer's delay cancels and
clk_out at the pin lines up with ref_in at the pin.

===========  =========  ==================================================
Port         Direction  Function
===========  =========  ==================================================
dl_out       in         delay line output, 4.0 to 6.4 GHz
ratio1, 0    in         0, 1, 2 divide by 1, 2, 4 (3 runs as divide by 4)
restart      in         active high, synchronous load of the start state
gate         in         0 holds clk_pre low between pulses
clk_pre      out        divided clock to out_buffer
fb_pd        out        undivided replica to the phase detector
vdd, vss     supply
===========  =========  ==================================================

Output buffer
-------------

Two inverters of 6 and 24 fins drive the 20 fF tile load from clk_pre.

=========  =========  ======================
Port       Direction  Function
=========  =========  ======================
clk_pre    in         from the post-divider
clk_out    out        tile clock, 20 fF
vdd, vss   supply
=========  =========  ======================

Device counts
-------------

============================================  =======
Block                                         Devices
============================================  =======
ref_buffer                                    8
pdiv_core                                     56
pdiv_replica                                  17
out_buffer (each)                             4
pdiv_refcopy                                  4
post_divider level (core, replica branch)     81
ref_buffer, post_divider and out_buffer       93
============================================  =======

Results
-------

All figures are from the schematic at tt (0.70 V, 25 C), from
``signoff sim`` of each testbench at the typical corner only. dl_out comes from
a 4-fin inverter driven at 6.4 GHz, the reference from 50 ohm with 20 ps edges,
and ref_pd and fb_pd each drive a 2-fin flop input and a 2-fin element input
(an assumed equivalent of the phase detector's inputs).

=======================================  ========  ===========
Figure                                   Value     Testbench
=======================================  ========  ===========
ref_in to ref_pd, rising                 9.1 ps    ref_buffer
ref_in to ref_pd, falling                9.8 ps    ref_buffer
ref_in to ref_clk, rising                11.9 ps   ref_buffer
ref_pd rise / fall (10 to 90 %)          6.5 / 5.2 ps   ref_buffer
ref_clk rise / fall (10 to 90 %)         8.6 / 7.6 ps   ref_buffer
ratio errors (1, 2, 4)                   0         post_divider
dl_out to clk_out, divide by 1, 2, 4     39.4, 39.7, 39.8 ps  post_divider
mode skew                                0.33 ps   post_divider
replica skew (divide by 1)               -1.4 ps   post_divider
first output edge after restart          0.46 to 0.47 input periods  post_divider
gate runts, pulses while gated           0, 0      post_divider
clk_pre to clk_out, rising               18.3 ps   out_buffer
clk_out rise / fall (10 to 90 %, 20 fF)  20.6 / 17.0 ps  out_buffer
=======================================  ========  ===========

The replica skew is clk_out's rising edge minus (fb_pd's rising edge minus the
ref_in to ref_pd delay) for the same dl_out edge. A negative value means the
replica is slow, so the loop would place clk_out 1.4 ps early. The budget for
replica and reference buffer mismatch is 8 ps.

The gate test switches gate off and on twice in each ratio, at phases not
related to dl_out. A runt is a clk_out pulse that crosses 10 % of the supply
without reaching 50 %, or whose high time at 50 % is under 0.4 of the output
period. A leak is a pulse that starts more than one output period after gate
falls and before it rises again.

Not done
--------

Only tt was run. The ss and ff corners, both temperature ends, the crossings,
mismatch and doubled wire loads have not been simulated for these blocks, so
the replica skew across corners and the hold time of the dynamic nodes at
125 C are not yet measured. The phase detector's real input load was not
available and is represented by two 2-fin inverters. Metastability of restart
and gate against dl_out has not been simulated.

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

The post-divider is a SPICE level (post_divider) over four leaves: the divider
core (pdiv_core), the restart (pdiv_restart), the replica of the core's output
path (pdiv_replica) and the copy of the ref_pd path (pdiv_refcopy). The replica
also uses an out_buffer instance loaded with 20 fF, like clk_out.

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

The rise latch has one more input, run, from pdiv_restart. While run is low the
rise latch loads 0 in every ratio, so q stops low after the pulse in progress
and last clears one edge later. The first rising dl_out edge after run rises
gives the first rising edge of q. run only changes just after a rising dl_out
edge, while the rise latch is closed, so q never carries a short pulse when
run moves.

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

Restart
~~~~~~~

At divide by 2 and 4 the divider's phase must be set against the reference,
because the detector only sees the undivided replica. A divider that starts one
DCO edge early or late puts every clk_out edge 156 ps off at 6.4 GHz while the
loop still reports lock. We therefore take the phase from ref_pd and fb_pd
themselves, which the detector holds within its window of each other, and never
from a logic-timed edge.

pdiv_restart samples ref_pd on every falling edge of fb_pd, half a DCO period
clear of the aligned rising edges, and passes the sample down three flops
clocked by fb_pd's rising edge. When the sample changes from 0 to 1, seen2 and
not seen3 are both high for one fb_pd period, two periods after the aligned
edge. We call this the slot. Two flops clocked from dl_out_b through three
small inverters act only on slots:

- armed is set by a slot while restart is high, and cleared whenever restart
  is low.
- run takes the value of armed at every slot where restart is high, and keeps
  its value otherwise.

The first slot after restart rises therefore clears run and sets armed, and the
next slot, one reference cycle later, sets run. run stays low for a whole
reference cycle before that, so q and last are both cleared in every ratio. The
slot is taken on the dl_out edge three DCO periods after the aligned edge
(E0 + 3T), and the core gives its first q edge on the next one (E0 + 4T). Four
DCO periods is a whole number of output periods at divide by 1, 2 and 4, so the
output is in phase with the aligned edge, and because 2N/P is an integer an
output edge falls on every second reference edge from then on. run keeps its
value when restart falls, so the logic can drop restart after two reference
cycles or hold it. A new restart goes through the clear and the set again.

For example, at N = 16 and divide by 4, the logic raises restart 50 ps after
reference edge R0. The slot of R0 clears run, the slot of R1 sets it, and the
first q edge is E0 + 4T after R1, so the first clk_out edge comes 20 DCO
periods after R0, give or take the detector's window. The logic
opens the gate two reference cycles after restart rises (R2), after that first
edge, and from then on clk_out has an edge on every reference edge.

The fb_pd side uses true single-phase clock flops. The two flops on the dl_out
side are static master-slave flops, because a single-phase flop's output dips
for a few picoseconds at its clock edge while it holds a one, and run feeds back
into its own input gate and drives the core.

The design rests on three timing rules:

- ref_pd's rising edge must lie well inside half a DCO period of fb_pd's,
  which is true once the controller holds. The logic only raises restart then.
  The bench places it 15 ps either side.
- restart must settle within two and a half DCO periods of the reference edge
  that launches it (390 ps at 6.4 GHz), so that it never moves near a slot, and
  must stay high until the second slot.
- The slot crosses from fb_pd to the dl_out side through one flop, so fb_pd's
  delay behind dl_out (the replica delay, 51 ps at tt and 72 ps at ss) plus a
  flop and three gates must fit in one DCO period. The inverters on the
  dl_out side delay its clock, so that it samples near the middle of the slot.

ref_pd and fb_pd each drive one 2-fin inverter in pdiv_restart, so the loads
that the phase detector's balance depends on stay equal. The clock inverter on
dl_out_b is a common path of the core and the replica.

===========  =========  ==================================================
Port         Direction  Function
===========  =========  ==================================================
dl_out       in         delay line output, 4.0 to 6.4 GHz
ratio1, 0    in         0, 1, 2 divide by 1, 2, 4 (3 runs as divide by 4)
restart      in         high arms the restart (a level, from the logic)
gate         in         0 holds clk_pre low between pulses
ref_pd       in         reference from ref_buffer, sampled by the restart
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
pdiv_core                                     54
pdiv_restart                                  106
pdiv_replica                                  17
out_buffer (each)                             4
pdiv_refcopy                                  4
post_divider level (core, restart, replica)   185
ref_buffer, post_divider and out_buffer       197
============================================  =======

Results
-------

Figures are from the schematic at tt (0.70 V, 25 C), from ``signoff sim`` of
each testbench, unless a corner is named. In the
post_divider testbench dl_out comes from a 4-fin inverter driven at 6.4 GHz,
the reference from 50 ohm with 20 ps edges, and ref_pd and fb_pd each drive a
2-fin flop input and a 2-fin element input (an assumed equivalent of the phase
detector's inputs).

=======================================  ===================  ============
Figure                                   Value                Testbench
=======================================  ===================  ============
ref_in to ref_pd, rising                 9.1 ps               ref_buffer
ref_in to ref_pd, falling                9.8 ps               ref_buffer
ref_in to ref_clk, rising                11.9 ps              ref_buffer
ref_pd rise / fall (10 to 90 %)          6.5 / 5.2 ps         ref_buffer
ref_clk rise / fall (10 to 90 %)         8.6 / 7.6 ps         ref_buffer
ratio errors (1, 2, 4)                   0                    post_divider
dl_out to clk_out, divide by 1, 2, 4     39.7, 40.0, 40.0 ps  post_divider
mode skew                                0.36 ps              post_divider
replica skew (divide by 1)               -1.5 ps              post_divider
first output edge after 2nd ref_in edge  3.97 DCO periods     post_divider
gate runts, pulses while gated           0, 0                 post_divider
clk_pre to clk_out, rising               18.3 ps              out_buffer
clk_out rise / fall (10 to 90 %, 20 fF)  20.6 / 17.0 ps       out_buffer
=======================================  ===================  ============

The replica skew is clk_out's rising edge minus (fb_pd's rising edge minus the
ref_in to ref_pd delay) for the same dl_out edge. A negative value means the
replica is slow, so the loop would place clk_out 1.5 ps early. At ss the same
bench gives -3.88 ps. The budget for replica and reference buffer mismatch is
8 ps.

The gate test switches gate off and on twice in each ratio, at phases not
related to dl_out. A runt is a clk_out pulse that crosses 10 % of the supply
without reaching 50 %, or whose high time at 50 % is under 0.4 of the output
period. A leak is a pulse that starts more than one output period after gate
falls and before it rises again.

The restart testbench runs divide by 2 and 4 at 6.4 GHz (N = 16) and 4.0 GHz
(N = 10). dl_out comes from the delay line's output stage (dl_output), driven
through a 2-fin inverter, and the phase detector itself loads ref_pd, fb_pd and
dl_out. At each frequency a short first run measures fb_pd's edge and the
reference path, and each case then places ref_pd's rising edge 15 ps before or
25 ps after fb_pd's. That lies beyond both ends of the window that the model
bench measures with 6.4 GHz feedback at every corner (-1.4 to +15.1 ps at tt,
-0.6 to +22.0 ps at ss and -1.1 to +10.7 ps at ff, reference less feedback),
and beyond a window of 1.5 ss elements centred on zero, so the cases still hold
once the window is centred. restart is high for two reference cycles from 50 ps
after the second reference edge, and falls while clk_out runs. The gate opens
between the slot that clears run and the one that sets it, so the first clk_out
edge is the restart's own. It is due 2N + 4 DCO periods after the first ref_in
edge (36 at 6.4 GHz and 24 at 4.0 GHz). The offset is the first clk_out edge
against the grid of output periods that starts at ref_in's edge, and an edge
error is a clk_out edge before the first one that is due, a first edge more
than half a DCO period from its due time, a period that is not the output period,
a short pulse, or an output that stops. The run lasts 8.8 ns at 6.4 GHz and
9.8 ns at 4.0 GHz, so divide by 4 shows at least one edge after restart falls.

Results at tt, schematic (``signoff sim`` of restart):

==================================================  ==================  =========
Figure                                              6.4 GHz / 4.0 GHz   Testbench
==================================================  ==================  =========
first clk_out edge, ref_pd 15 ps before fb_pd       36.09 / 24.06 T     restart
first clk_out edge, ref_pd 25 ps after fb_pd        35.84 / 23.90 T     restart
offset, ref_pd 15 ps before fb_pd                   +14.3 / +14.3 ps    restart
offset, ref_pd 25 ps after fb_pd                    -25.7 / -25.7 ps    restart
==================================================  ==================  =========

T is the DCO period. Divide by 2 and 4 gave the same figures to 0.03 ps, and the
offset is the same at both frequencies, because it follows the placement with
the replica skew added. That is what the loop gives once the detector holds. A
capture one DCO edge early or late would show as an offset near one DCO period
(156 or 250 ps) and as a first edge one period off its due time.

The rows restart_offset (at most 78 ps, half a DCO period at 6.4 GHz) and
restart_edges (0) hold at every corner. Every case of every corner gave its
first clk_out edge at its due DCO period, and the offsets at ss and ff follow
the placement as at tt (+12.3 / -27.7 ps at ss, +15.3 / -24.7 ps at ff). The
ss run printed its per-case figures under numeric names (6E+09), since ngspice
read the frequency tags as numbers. The deck now uses mhz6400 and mhz4000, as
in the tt and ff runs, and the rows' figures are unaffected.

======  ==============  ===========  ====================  ===================  ==========
Corner  Largest offset  Edge errors  Slot after / before   run after / before   CPU
======  ==============  ===========  ====================  ===================  ==========
tt      25.7 ps         0            66 / 90 ps            34 / 122 ps          5.9 min
ss      27.7 ps         0            95 / 58 ps            48 / 108 ps          6.1 min
ff      24.7 ps         0            48 / 108 ps           26 / 130 ps          6.2 min
======  ==============  ===========  ====================  ===================  ==========

The slot and run columns give the smallest margins over the eight cases of a
corner. The margins before the next edge are smallest at 6.4 GHz. At 4.0 GHz
and tt the slot lands 184 ps before the sampling edge and run 215 ps before the
next dl_out edge. At ss the slot reaches the start flop 58 ps before its sampling edge, since
fb_pd trails dl_out by the replica delay. At ff run rises 26 ps after the dl_out
edge that closes the rise latch, which is the hold side of the same crossing.

Not done
--------

Apart from the restart testbench at ss and ff, only tt is recorded here. The
other testbenches at ss and ff, the crossings, mismatch and doubled wire loads
have not been simulated for these blocks, so the replica skew across corners
and the hold time of the dynamic nodes at 125 C are not yet measured. The post_divider testbench represents the
phase detector's input load by two 2-fin inverters. Metastability of gate
against dl_out, and of restart when it changes near a slot, has not been
simulated.

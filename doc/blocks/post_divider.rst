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
comparison, and the replica branch holds a copy of this pair (pdiv_refcopy).
The copy's second stage is the same, and its first stage is resized for the
slower edge that it sees (see the replica branch below). The two must be
changed together.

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
path (pdiv_replica) and the copy of the tile load and the ref_pd path
(pdiv_refcopy). The replica also uses an out_buffer instance, like clk_out.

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

Replica branch
~~~~~~~~~~~~~~

The replica branch copies the core's path from dl_out_b to clk_pre in divide by
1 with the gate open (the mux, q_b inverter and NOR), then an out_buffer, a copy
of the tile load and the ref_pd pair of the reference buffer. dl_out_b is
shared with the core, so the clock inverter is a common path. When the detector
lines up fb_pd with ref_pd, the reference buffer's delay cancels and clk_out at
the pin lines up with ref_in at the pin. We call the error of that cancellation
the replica skew: clk_out's rising edge minus (fb_pd's rising edge minus the
ref_in to ref_pd delay) for the same dl_out edge. A negative value means the
replica is slow, so the loop places clk_out early.

The core's latches load q and q_b with four gates that are not on the path.
The replica copies each of them in the bias it has in divide by 1, because a
gate whose channel never inverts loads its node far less than one tied to the
rails:

===========================  ====================================  =================================
Core load                    Bias in divide by 1                   Copy in pdiv_replica
===========================  ====================================  =================================
fall latch nmos on q (3)     stack floats near vdd - Vt            N15 on a stack charged through
                                                                   N18, with the two ratio devices
fall latch pmos on q (3)     source and drain at vdd               N16, tied to vdd
gate latch pmos on q (2)     gate_b low, gl_p near the pmos Vt     N21 and the enable device N22
gate latch nmos on q_b (2)   gate_b and gl_n low                   N17, tied to vss
===========================  ====================================  =================================

The numbers in parentheses are fins. The replica used to tie the fall latch
nmos to vss and stand for both pmos by one 5-fin device tied to vdd, which made
its q 0.35 ps slow at tt and 0.47 ps at ss, and its NOR another 0.17 and
0.21 ps (Results).

The replica's pin must carry what clk_out carries. Every deck loads clk_out
with out_buffer and the 20 fF tile load (scaled by ``cap_scale``), and the pin
carries the same out_buffer, its copy of the tile load and the input of the
first refcopy stage (6 fins). pdiv_refcopy therefore holds the tile load less
0.25 fF, the delay-equivalent load of that input. We preferred this to a dummy
of the refcopy input on clk_out, because clk_out and its buffer are placed by
the top level and not by the post-divider, and a dummy there would add load to
the tile clock. The input's load is a gate capacitance and does not follow
``cap_scale``, so a small difference remains at ss and ff (table below).

The reference pair sees the reference pin's edge, 16 ps from 10 to 90 % at
every corner, while refcopy sees the output buffer's edge into the tile load,
which is 12 ps at ff, 21 ps at tt and 37 ps at ss (sizing deck below). With an
exact copy of the reference pair, the slower edge made refcopy 0.35 ps slow at
tt and 2.6 ps at ss (Results). No edge inside the product follows a source edge
that is fixed off chip, so we correct the delay instead. The first refcopy
stage has 2 fins of pmos and 4 of nmos, where the reference pair has 3 and 3.
Its low threshold fires earlier on a slow rising edge and cancels most of the
extra delay. The second stage is the reference pair's, so fb_pd's edge at the
detector matches ref_pd's. Note that refcopy's falling delay is now longer
than the reference pair's, by about 2 ps at tt and 5 ps at ss in the sizing
deck. Only the restart uses fb_pd's falling edge, half a DCO period clear of
the rising edges.

The threshold was chosen in a sizing deck outside the project (one out_buffer
into the tile load and refcopy, against the reference buffer from a 20 ps
source, 0.5 ps step, not committed). Against the reference pair's delay, 3 and
3 fins gave -0.43, -2.47 and +0.56 ps at tt, ss and ff, 2 and 4 fins gave
+0.90, -0.11 and +1.43 ps, and 1 and 5 fins gave +1.84, +1.65 and +2.02 ps.
Lower thresholds track better across the corners but sit further from zero.
2 and 4 fins leaves the total skew nearest zero once the other paths are added.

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
  delay behind dl_out (the replica delay, 47 ps at tt and 68 ps at ss) plus a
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
pdiv_replica                                  22
out_buffer (each)                             4
pdiv_refcopy                                  4
post_divider level (core, restart, replica)   190
ref_buffer, post_divider and out_buffer       202
============================================  =======

Results
-------

Figures are from the schematic at tt (0.70 V, 25 C), from ``signoff sim`` of
each testbench, unless a corner is named. The post_divider rows come from the
runs at commit 0997677, and the ref_buffer and out_buffer rows from earlier runs
of those testbenches. In the post_divider testbench dl_out comes from the line's
output stage (dl_output) driven at 6.4 GHz through a 2-fin inverter, the
reference from 50 ohm with 20 ps edges, and the phase detector itself loads
ref_pd, fb_pd and dl_out. Every run starts from zero (uic) with the supply
ramped over 200 ps, and restart rises at 650 ps, once the restart's flops have
flushed their power-up state.

=======================================  ===================  ============
Figure                                   Value                Testbench
=======================================  ===================  ============
ref_in to ref_pd, rising                 9.1 ps               ref_buffer
ref_in to ref_pd, falling                9.8 ps               ref_buffer
ref_in to ref_clk, rising                11.9 ps              ref_buffer
ref_pd rise / fall (10 to 90 %)          6.5 / 5.2 ps         ref_buffer
ref_clk rise / fall (10 to 90 %)         8.6 / 7.6 ps         ref_buffer
ratio errors (1, 2, 4)                   0                    post_divider
dl_out to clk_out, divide by 1, 2, 4     39.5, 40.0, 40.0 ps  post_divider
mode skew                                0.43 ps              post_divider
replica skew (divide by 1)               +0.83 ps             post_divider
first output edge after 2nd ref_in edge  4.06 DCO periods     post_divider
gate runts, pulses while gated           0, 0                 post_divider
clk_pre to clk_out, rising               18.3 ps              out_buffer
clk_out rise / fall (10 to 90 %, 20 fF)  20.6 / 17.0 ps       out_buffer
=======================================  ===================  ============

The post_divider testbench splits the replica skew by path, each term being
the core's delay less the replica's over the same stretch (the last term is
the reference pair's delay less refcopy's), so the terms add up to the skew.
Its load probe drives two out_buffers from one inverter, one into the tile load
and one into pdiv_refcopy, and gives the tile side's 50 % crossing less the pin
side's. The "before" columns are runs of the design at commit 0b86ba9 with the
testbench's per-path measures added. The "after" columns are the runs at
commit 0997677.

========================================  =======  ======  =======  ======  ======
Replica skew by path (ps)                 tt       tt      ss       ss      ff
                                          before   after   before   after   after
========================================  =======  ======  =======  ======  ======
dl_out_b to q (mux and its dummies)       -0.50    -0.16   -0.71    -0.24   -0.10
q to clk_pre (q_b inverter and NOR)       -0.27    -0.10   -0.43    -0.22   -0.10
clk_pre to pin (out_buffer and its load)  -0.26    -0.10   -0.26    -0.04   -0.11
refcopy against the reference pair        -0.35    +1.19   -2.61    -0.26   +1.24
replica skew                              -1.38    +0.83   -4.00    -0.76   +0.93
========================================  =======  ======  =======  ======  ======

The replica skew is within 2 ps at all three corners, against the 8 ps that
the offset budget gives replica and reference buffer mismatch. With
the dummies alone the skew was -0.81 ps at tt and -3.27 ps at ss. The small
remainders of the mux and NOR terms (0.1 to 0.24 ps, replica slow) have not been
traced further. They are of the order of what a 3 ps step ceiling resolves on
these edges.

=================================  ===========  ===========  ===========
Load probe, tile less pin (ps)     tt           ss           ff
=================================  ===========  ===========  ===========
rising edge                        0.000        +0.044       -0.027
falling edge                       -0.021       +0.017       -0.047
=================================  ===========  ===========  ===========

A positive figure means the pin is the lighter. In the sizing deck the refcopy
input was worth 0.248, 0.227 and 0.286 fF at tt, ss and ff, against the
0.25 fF taken off the tile load's copy, which leaves 0.00, -0.07 and +0.09 fF
(pin less tile) after the copy's ``cap_scale``. Before, the whole input was
extra and cost 0.12, 0.16 and 0.10 ps at the pin.

======  ======  ===========  =============  ==============  ===========
Corner  CPU     Ratio        Mode skew      First edge      Gate runts,
        (min)   errors                      (DCO periods)   leaks
======  ======  ===========  =============  ==============  ===========
tt      1.35    0            0.43 ps        4.06            0, 0
ss      1.22    0            0.78 ps        4.21            0, 0
ff      1.51    0            0.45 ps        3.96            0, 0
======  ======  ===========  =============  ==============  ===========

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

Results at tt, schematic (``signoff sim`` of restart at commit ee6cf83, whose
cells are those of 0997677):

==================================================  ==================  =========
Figure                                              6.4 GHz / 4.0 GHz   Testbench
==================================================  ==================  =========
first clk_out edge, ref_pd 15 ps before fb_pd       36.11 / 24.06 T     restart
first clk_out edge, ref_pd 25 ps after fb_pd        35.85 / 23.90 T     restart
offset, ref_pd 15 ps before fb_pd                   +16.8 / +16.2 ps    restart
offset, ref_pd 25 ps after fb_pd                    -23.2 / -23.8 ps    restart
==================================================  ==================  =========

T is the DCO period. Divide by 2 and 4 gave the same figures to 0.02 ps. The
offset follows the placement with the replica skew of this testbench added,
+1.4 to +1.5 ps at 6.4 GHz and +1.1 to +1.2 ps at 4.0 GHz (it was -0.7 ps
before the replica change). That is what the loop gives once the detector
holds. A capture one DCO edge early or late would show as an offset near one
DCO period (156 or 250 ps) and as a first edge one period off its due time.

The rows restart_offset (at most 78 ps, half a DCO period at 6.4 GHz) and
restart_edges (0) hold at tt with the present replica. The ss and ff rows below
come from runs before the replica change and were not repeated. In those runs
every case gave its first clk_out edge at its due DCO period, and the offsets
followed the placement as at tt (+12.3 / -27.7 ps at ss, +15.3 / -24.7 ps at
ff). From the change in replica skew we expect them to move by about +3.2 ps
at ss and +1.4 ps at ff, which is an estimate, not a run.

======  ==============  ===========  ====================  ===================  ==========
Corner  Largest offset  Edge errors  Slot after / before   run after / before   CPU
======  ==============  ===========  ====================  ===================  ==========
tt      23.8 ps         0            65 / 91 ps            35 / 121 ps          2.4 min
ss      27.7 ps         0            95 / 58 ps            48 / 108 ps          6.1 min
ff      24.7 ps         0            48 / 108 ps           26 / 130 ps          6.2 min
======  ==============  ===========  ====================  ===================  ==========

The slot and run columns give the smallest margins over the eight cases of a
corner. The margins before the next edge are smallest at 6.4 GHz. At 4.0 GHz
and tt the slot lands 184 ps before the sampling edge and run 215 ps before the
next dl_out edge. At ss the slot reached the start flop 58 ps before its
sampling edge, since fb_pd trails dl_out by the replica delay, which is now
about 3 ps shorter. At ff run rises 26 ps after the dl_out
edge that closes the rise latch, which is the hold side of the same crossing.

Not done
--------

The post_divider testbench is recorded at tt, ss and ff, the restart testbench
at tt with the present replica and at ss and ff before it, and the ref_buffer
and out_buffer testbenches at tt only. The crossings, mismatch and doubled wire
loads have not been simulated with the present replica, so the replica skew's
spread under mismatch and at slow and cold or fast and hot is not measured, nor
the hold time of the dynamic nodes at 125 C. The refcopy threshold was chosen
at the three CI corners only. Metastability of gate against dl_out, and of
restart when it changes near a slot, has not been simulated.

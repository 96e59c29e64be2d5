Behavioural loop model
======================

Design
------

The model is one ngspice deck with two parts. The DCO is a Verilog-A phase integrator
(``model/dco_table.va``, compiled by OpenVAF) that holds a period at fine code 0 and a period per
fine LSB for each of the 16 bands, and integrates 1/period into a phase. Its output is a smooth
rail-to-rail wave of that phase. Everything else runs in one Verilated d_cosim library
(``model/corvale_model.sv``): the feedback divider, the rotational detector, the delay line, the
phase detector, the post-divider, the product logic ``corvale_logic`` and two register masters, a
scripted one and the C bring-up code through ``model/corvale_fw_master.sv``. The library reads its
fitted delays and its script from ``corvale_model.txt`` at start-up and stops with a message naming
the file when a line is missing or garbled.

Two things keep the deck both fast and exact in time. The DCO bounds the simulator's step
(``$bound_step``) so that a time point falls 0.05 ps past every crossing of vdd/2, which gives about
two points a DCO cycle and stamps each edge to within 0.05 ps at the bridge. All events in the
library start at an input edge (the DCO clock or the 400 MHz reference, both from ngspice), because
a change made by an internal delay between two time points makes d_cosim cut the step and drop the
inputs queued in it. With the reference generated inside the library, a DCO edge was lost about
once every 3 µs, which showed as a 2.3 % frequency glitch in the trace.

So no block in the library schedules a delay. Each one computes its timing from the DCO and
reference edge times (``$realtime``) and the fitted delays:

=================  ==============================================================================
Block              Model
=================  ==============================================================================
fb_divider         counts DCO half periods over 2N, I high for N of them and Q N/2 later; the
                   detector sees each change of I and Q one divider delay after its DCO edge
rfd                samples I and Q on the reference, flags a quarter turn up or down
delay_line         path delay of the lowest tap with ``turn`` set, strobe is ``req`` retimed on the DCO
pd                 fb_pd edge (DCO edge, line and replica delays) nearest ref_pd (reference edge and
                   buffer delay), early or late outside the measured window; in calibration dl_out
                   against dl_ref, both from the same DCO edge, with the window centred
post_divider       divide by 1, 2 or 4 of the dl_out edges, the armed restart and the gate, and the
                   frequency of clk_out over the last 40 ns
=================  ==============================================================================

The post-divider counts dl_out rises, each taken as a DCO rise plus the line delay. When the line
wraps, that time moves by about one DCO period, and the counter advances by the number of dl_out
periods it moved (none or two instead of one), so a wrap neither adds nor loses an output edge. A
restart is armed by a rising ``restart`` and taken at the next reference edge. The dl_out fall that
first sees ref_pd high may lie in the past by then, because the line delay is longer than the
reference buffer's, so the counter restarts from zero at that fall and replays the rises since.

In the firmware run the master waits 400 reference cycles (1 µs) before the first access of each
new step of the scenario, so that clk_out runs at every setting before the next one is written.
The C code's timeouts count accesses, so the wait does not change them.

Fit at each corner
------------------

The bench measures the blocks at its own corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` before it runs the model. Every run drives a block from the cell that drives it
in the IP and loads it with the cells that it drives, so no ideal source sits between two blocks.
The runs go two at a time.

=======================  ===================================================  ====================
Run                      Drivers and loads                                    Gives
=======================  ===================================================  ====================
DCO band table           the ring at eight codes, divider and line input      16 bands
                         stages as loads
Delay element            ten elements at tap 9 and copies at taps 8 and 0,    element, zero path,
                         from a buffer like the DCO's, into dl_output and     even and odd elements
                         dl_load                                              on a rising edge
Detector, coarse         ref_in (50 Ω, 20 ps) through ref_buffer with the     window (first pass),
                         flop clocks as ref_clk load; dl_output at 6.4 GHz    reference-buffer and
                         into the whole post-divider, the output buffer       replica delays
                         with 20 fF, and the detector
Detector, fine           the same deck, with the skews placed 1.5 ps apart    window and centre
                         around both edges found in the first pass
Divider                  the ring at its 6.4 GHz code into the divider at     divider delay
                         N = 10, the rotational detector as its load
=======================  ===================================================  ====================

The DCO runs once with its code changed every 2.6 ns (3.6 ns for the three slowest codes): (0, 0),
(0, 511), (1, 0), (2, 0), (4, 0), (7, 0), (7, 511) and (8, 0) as (coarse, fine). The periods are
taken over the last 1.2 ns of each code, because a capacitor switched off leaves its bottom plate
floating and the period creeps for about a nanosecond. The ring's period is close to linear in its
switched capacitance, so it is fitted as T0 + X + a·X²/T0, where X adds one weight for each coarse
bit and the fine gain times the fine code. The single-bit codes give the weights, and the curvature
a is chosen so that band 7 at both fine ends comes out best. The band table then follows for all 16
bands.

The detector run keeps dl_out at 6.4 GHz, with dl_output's input driven by a 4-fin inverter as in
the post-divider bench in place of the last element, and moves each rising reference edge to its own
skew, one every four feedback periods (625 ps), so one run gives a decision at every skew. The skew
is read from the waveform as the ref_pd rise minus the nearest fb_pd rise, both at vdd/2, and the
decision half a cycle later. The window's low edge is where late stops and its high edge where early
starts. The first pass steps the skew by 12 ps over a whole feedback period, and the second by 1.5
ps over ±4.5 ps around each edge, so each edge is known to 1.5 ps. Decisions more than 39 ps (a
quarter of a period) from the nearest rising edge are left out, since near the falling edge of a 6.4
GHz feedback both flops can flag at once (from 50 ps on at ss, where fb_pd is high for only 70 ps).
Inside that span a decision with both flags, or decisions out of order with the skew, stop the
bench. The reference-buffer delay runs from ref_in to ref_pd and the replica delay from dl_out to
fb_pd, both on rising edges at vdd/2.

The divider delay is the time from a dco_fb rise to the fb_i rise it launches, modulo one DCO
period. The rotational detector samples a level, so only that phase matters to it.

Each element inverts, so on a rising edge at the line input the even elements see one edge and the
odd ones the other, and their delays differ. The detector and the post-divider use rising edges
only, so the model's tap delays are built from the rising-edge zero path and the even and odd
elements (the step from tap 8 to tap 9 gives an even element). At tt they are 8.98 and 12.05 ps,
against 10.50 ps for the element averaged over both edges. The model bench figures in this document
were made before the split, with every tap built from the averaged element, and that bench has not
been run again since (pending item model_rising_taps).

The fitted values at each corner, from ``signoff sim signoff/corvale.toml model --corner`` tt
(0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, -40 °C), schematic blocks at that corner:

=======================  ========  ========  ========
Value (ps)               tt        ss        ff
=======================  ========  ========  ========
element                  10.50     14.89     7.74
zero path                29.37     40.67     22.23
window low edge          -1.44     -0.62     -1.10
window high edge         15.13     22.04     10.68
window                   16.57     22.66     11.78
centre                   6.84      10.71     4.79
reference buffer         8.69      10.90     6.96
replica                  49.31     70.33     36.22
divider                  25.51     34.89     17.66
=======================  ========  ========  ========

These runs were made before the detector's clock delay. The window then sat off zero towards an
early feedback at every corner, so the controller held fb_pd between 4.8 ps (ff) and 10.7 ps (ss)
before ref_pd. The detector now takes a delayed clock, and the pd bench, which shares this deck,
puts the centre at -0.8, -0.7 and -1.2 ps at tt, ss and ff. The model bench was run again at tt
only. There it fits a window of -8.90 to +7.63 ps (centre -0.64 ps), every other fitted value is
unchanged to 0.01 ps, relock takes 6.75 µs up and 4.57 µs down, and the 20 µs hold keeps lock. The
window rows above are the old detector's, and ss and ff were not run again. The window is still
about 1.5 elements wide. The centre is measured between ref_pd and fb_pd only, so calibration, which compares dl_out
with dl_ref, keeps the measured width centred on zero.

Runs and figures
----------------

The relock run starts from cold at N = 10 and writes N = 16 once lock has held 200 ns. Once lock
has held 200 ns at 6.4 GHz it holds for 20 µs, then steps the DCO period by one fine LSB for 20 µs
each way, and writes N = 10 again. A relock time runs from the RATE write until the lock flag is
high and the frequency is within 0.5 % of the target, both holding to the next step, so a later
loss of lock counts in the hold figure rather than in the relock time. The frequency is the
least-squares slope of the DCO edges over the last 10 ns. The bandwidth is 1/(2πτ), where τ is the
time for the frequency error, averaged over 32 reference cycles (two periods of the sigma-delta
dither), to fall to 1/e of the one-LSB step and stay there for 500 ns. The larger of the two
directions is reported. One LSB is used because two LSB (1100 ppm at tt) already exceed what the
delay-line controller can follow, and lock is lost.

The firmware runs the scenario of the bring-up code (its own README has the steps) on the fitted
line, and then the short-line case in a library built with ``CORVALE_SHORT_LINE``, where the element
is set to 3 ps so that 39 elements span 117 ps, under one 6.4 GHz period. In the first run clk_out
must run within 0.5 % of each setting (6.4 GHz, 4.0 GHz, 3.2 GHz at ratio 2, 1.0 GHz at ratio 4
and 6.4 GHz again), judged from 45 ns after the gate opens at that setting to the next step, and in
the short-line run the gate must stay shut. The figure is the sum of the failures that the C code
counts in both runs and the settings whose clk_out was missing or off, and a run that does not
reach its end fails the bench.

The relock run and the two firmware runs go two at a time after the fits. The figures below come
from ``signoff sim signoff/corvale.toml model`` at each corner (model fitted to the schematic
blocks at that corner).

=============================  =========================================  ========  ========  ========
Figure                         Meaning                                    tt        ss        ff
=============================  =========================================  ========  ========  ========
model.relock_up_us             4.0 to 6.4 GHz                             6.75      4.08      5.43
model.relock_down_us           6.4 to 4.0 GHz                             4.58      6.60      7.32
model.fll_bandwidth_mhz        frequency loop, one-LSB step               0.0299    0.189     0.0166
model.firmware_failures        C bring-up code and clk_out, both runs     0         0         0
model.hold_losses              losses of lock in 20 µs at 6.4 GHz         0         0         0
model.disturbance_losses       losses of lock over both one-LSB steps     0         0         0
model.cold_lock_us             cold start at 4.0 GHz (no limit)           5.56      6.47      7.34
model.cpu_minutes              whole bench, fits included                 11.3      10.4      11.8
=============================  =========================================  ========  ========  ========

clk_out in the firmware run, median over each setting (MHz):

=============  ========  ========  ========
Setting        tt        ss        ff
=============  ========  ========  ========
N 16, ratio 1  6400.7    6399.6    6400.1
N 10, ratio 1  3999.8    4000.4    3999.9
N 16, ratio 2  3200.4    3199.8    3200.1
N 10, ratio 4  999.9     1000.1    1000.0
N 16, ratio 1  6400.7    6399.6    6400.1
=============  ========  ========  ========

All five rows are met at every corner. Relock and bandwidth moved a good deal from the figures
before these measurements (relock up 4.02 µs, relock down 3.11 µs and bandwidth 0.142 MHz at tt),
but not because of them. A control run at tt on the same fits and the same logic, with the old
assumptions (a one-element window centred on zero, zero delays), gave 6.74 µs, 4.54 µs and
0.0299 MHz, against 6.75 µs, 4.58 µs and 0.0299 MHz with the measured values. The change comes
from the logic: lock now waits for 511 quiet cycles of the rotational detector, and a fine gear
rises only above four of its steps, so the one-LSB step is corrected more slowly.

Band reach and its planted slip
-------------------------------

Bench ``model_bands`` runs the DCO fit alone and prints ``unreached_mhz``, the width of 3.90 to
6.60 GHz that no band reaches with its fine code between 1/8 and 7/8 of its range (the hand-off
points), with the outer fine ends allowed in the fastest and slowest bands. With binary weights each
carry steps one coarse LSB, and the hand-off range spans 1.5 of them, so neighbouring bands overlap
by half an LSB. The fault ``dco_coarse_weight`` enters the three coarse-0 capacitors in
attofarads, so each odd band sits on the even band below it and two LSB under the one above, with
a gap of half an LSB between their hand-off ranges. Across the corners and both temperatures the
fit then leaves 387 to 815 MHz unreached, against 0 MHz for the design. The row is checked at both
ends of the temperature range, since the bands move with the ring's speed.

Longer runs
-----------

``make model-sweep`` fits the model at tt and starts it from cold at every N and post-divide ratio,
and ``make model-drift`` runs a DCO drift across a band hand-off. The outputs are kept in
``doc/model_sweep_tt.txt`` and ``doc/model_drift_tt.txt``.

From cold every N locked at tt, in 5.56 µs (N = 10), 6.16 µs (12), 5.55 µs (14) and 6.38 µs (16),
and clk_out then ran at N × 400 MHz divided by the ratio, within 210 ppm (for example 1399.71 MHz
at N = 14 and ratio 4). The ratio does not change the lock times, because lock is taken on the
undivided replica and the ratio acts only after the gate.

The drift run starts in lock at 6.4 GHz from preset codes, with the DCO made faster than the table
so that the target needs fine code 444, four LSB under the upper hand-off at 448. From 4 µs to
74 µs the period then shrinks steadily by 4000 ppm (57 ppm a µs), as a ring's does when it cools,
so the loop must raise the fine code past 448, move one band up and take the fine code down by
256. That is about a tenth of the rate of the earlier stand-in (2 % over 40 µs), which lost lock
four times before it reached the hand-off. It is still far faster than a die's temperature
changes, so the run shows the hand-off itself and the tracking margin, not the slowest case.

At tt the fine code climbed one LSB about every 9 µs in gear 1 and reached the hand-off at
45.0 µs, where band 2 at fine 448 went to band 3 at fine 193. The run has one hand-off and one
loss of lock. In the fitted table, band 3 at fine 192 is 2200 ppm (4.3 fine LSB) faster than band 2
at fine 448, so the coarse step misses 256 fine LSB by more than the delay-line controller can
follow (one 10.5 ps element every two reference cycles, 2100 ppm). The controller stepped four
times in one direction, and loss of lock was flagged 25 ns after the hand-off, long before the
frequency loop's first quarter turn at that error (about 110 reference cycles). A full search then
locked again at 49.8 µs in band 3 at fine 198, and lock held to the end of the run at 79 µs. The
worst locked error, 2017 ppm, is the jump seen in those 25 ns. The loss comes from the step at the
hand-off and not from the drift rate, so a slower ramp would lose lock at the same point.

Note that the size of the miss rests on the band table. Its fit is good to 0.39 % at the check
codes, which is more than the 2200 ppm miss itself, and the fitted misses of the other upward
hand-offs at tt range from -2800 ppm to +12900 ppm (band 3 to band 4, the carry into the top coarse
bit). So the run shows how the loop meets a hand-off that misses by more than the controller
follows, but whether the transistor ring misses by that much at this hand-off needs the step
measured on the ring itself, with each code held long enough for its period to settle.

Agreement with the transistors
------------------------------

Bench ``agreement`` (``python3 benches/model.py agreement``) fits the model as bench ``model`` does
and then compares it with a run of the whole IP on transistors. The transistor run starts in lock
the way the lock run does: preset codes from a short sweep of the ring, the fine code trimmed in
the loop's own deck, and the reference placed so that ref_pd follows fb_pd at tap 20 by the
detector's measured centre. Reference edges are counted from 0 at the first edge after the start, and
the run ends after edge 19, so it has 20 in all. The script is the same in both runs:

=========  =====================================================================================
Edge       Event
=========  =====================================================================================
1          CTRL written with enable, preset and freeze (no start), so the frequency loop is held
1 on       reference four elements later (four times the element measured in the loop's deck)
10         FINE written two LSB above the preset, taken by the filter on edge 11
12 on      the DCO runs at the new code (the fine code read before edge 12 is the new one)
=========  =====================================================================================

The bench fails unless both fine codes change on the same edge and by exactly two LSB. The model's
reference is placed the same way, at the detector's centre after the model DCO's own edges, which
a short probe run gives. Its DCO period at the preset code is set to the period that the loop's
deck measured, because the band table's fit error (0.39 % at its check codes at tt) is more than
the two-LSB step itself. Both model runs take a 1 ps step, so every edge is timed to well under an
element. Note that ngspice raises the bridges' 1 fs delays to 1 ps, on the reference and the DCO
alike, so the trace rows fall 1 ps after their edges.

The figures are defined on the tap read just before each reference edge (from the ``turn`` bits in
the transistor run, from the trace in the model):

- The time to hold is the number of reference cycles from edge 1 to the first edge from which the
  tap keeps its value up to edge 12. The tap must have held for at least three edges (one compare
  without a step) before edge 12, or the bench fails.
- The slope is the least-squares slope of the tap over edges 12 to 19, in elements per reference
  cycle.
- Each error is \|model − transistors\| / \|transistors\| × 100.

Results from ``signoff sim signoff/corvale.toml agreement --corner tt`` (model fitted to the
schematic blocks at tt, against the schematic of the whole IP):

=================  =======  =========  =========  ======================
Figure             Model    Schematic  Error (%)  Row figure
=================  =======  =========  =========  ======================
time to hold       9        9          0          phase_step_error_pct
(cycles)
slope (elements    -0.143   -0.190     25         freq_step_error_pct
per cycle)
=================  =======  =========  =========  ======================

The transistor run had 1106 devices and 26,444 time points at a 2 ps ceiling and took 10.9 CPU
minutes (30.1 estimated from the known per-point cost), and the whole bench with its fits took 18.7
CPU minutes. The taps at each edge were:

===========  ===========================================================
Run          Tap at edges 0 to 19
===========  ===========================================================
schematic    20 20 20 20 21 21 22 22 23 23 24 24 24 24 24 24 23 23 23 23
model        20 20 20 20 21 21 22 22 23 23 24 24 24 24 24 24 24 24 23 23
===========  ===========================================================

The phase step agrees decision for decision. The frequency step does not: the model takes its
first step down one decision (two cycles) later. In both runs the controller compares on even
edges. The transistor run held fb_pd 4.9 ps early after the phase step (the window at tt runs from
-1.4 to +15.1 ps). The model held at 8.7 ps (its deck from the bench run, run again by hand with
the DCO written out).
Its four steps added 41.6 ps against 43.9 ps on transistors (9.4, 12.5, 9.3 and 12.8 ps), and
while it held, its phase moved 0.1 ps a cycle early where the transistors' moved 0.15 ps a cycle
late, about 100 ppm apart. The model takes its DCO period from the loop's deck before the
reference starts, so a change once the reference runs (pending item loop_trim) is not in it. After the fine step both skews fell by 2.7 to 2.8 ps a cycle, so the fine gain agrees.
At the compare on edge 14 the transistors saw -3.5 ps and stepped, while the model saw +1.1 ps and
stepped on edge 16 at -4.3 ps.

Note that eight edges after the fine step hold only one or two steps at half the controller's
tracking rate, so one decision earlier or later moves the slope by 25 to 33 %. The row therefore
turns on a few picoseconds of the hold position, and it is not met at tt.

At ss (0.665 V, 125 °C) the bench stopped without figures. The element is 15.3 ps in the loop, so
the phase step is 61.0 ps, and with the window's centre at 10.7 ps the skew became 72 to 73 ps,
close to half the 156 ps DCO period. There the transistor detector answered late, since fb_pd's
falling edge passes between its sampling flops from about 50 ps of skew at ss (see the design
notes), and the controller removed five elements from tap 20 to 15 to meet the DCO edge before.
The model compares with the nearest rising edge alone, answered early and added four elements.
The transistor tap was still moving on edge 11, so the bench refused the time to hold. The taps
were:

===========  ===========================================================
Run (ss)     Tap at edges 0 to 19
===========  ===========================================================
schematic    20 20 20 20 19 19 18 18 17 17 16 16 15 15 15 15 14 14 14 14
model        20 20 20 20 21 21 22 22 23 23 24 24 24 24 24 24 24 24 24 24
===========  ===========================================================

So at ss the model's detector lacks the late answer that the transistor detector gives beyond about
50 ps, and a four-element step at ss reaches it.

At ff (0.735 V, -40 °C) the transistor run took a 1 ps step and ran to its end (52,277 time
points, about 21.5 minutes of one core from the deck's and the log's file times). The phase step
agreed tap for tap again. After the fine step the transistors stepped down on the compare at edge
14 (-2.7 ps against a late edge of -1.1 ps), and the model did not step by edge 19. The bench then
stopped, because its slope check refused a tap that did not move, so it printed no figure at ff.
Worked by hand from the taps that the bench printed, the time to hold is 9 cycles in both (0 %)
and the slopes are 0 in the model against -0.190 on transistors (100 %). The slope check now
gives 0 for a tap that does not move and refuses only a transistor slope of 0, but ff has not been
run again with it.

===========  ===========================================================
Run (ff)     Tap at edges 0 to 19
===========  ===========================================================
schematic    20 20 20 20 21 21 22 22 23 23 24 24 24 24 24 24 23 23 23 23
model        20 20 20 20 21 21 22 22 23 23 24 24 24 24 24 24 24 24 24 24
===========  ===========================================================

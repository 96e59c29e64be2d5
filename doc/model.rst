Behavioural loop model
======================

Design
------

The model is one ngspice deck with two parts. The DCO is a Verilog-A phase integrator
(``model/dco_table.va``, compiled by OpenVAF) that holds a period at fine code 0 and a period per
fine LSB for each of the 16 bands, and integrates 1/period into a phase. Its output is a smooth
rail-to-rail wave of that phase. Everything else runs in one Verilated d_cosim library
(``model/corvale_model.sv``): the feedback divider, the rotational detector, the delay line, the
phase detector, the product logic ``corvale_logic`` and two register masters, a scripted one and
the C bring-up code through ``model/corvale_fw_master.sv``. The library reads its fitted delays and
its script from ``corvale_model.txt`` at start-up and stops with a message naming the file when a
line is missing or garbled.

Two things keep the deck both fast and exact in time. The DCO bounds the simulator's step
(``$bound_step``) so that a time point falls 0.05 ps past every crossing of vdd/2, which gives about
two points a DCO cycle and stamps each edge to within 0.05 ps at the bridge. All events in the
library start at an input edge (the DCO clock or the 400 MHz reference, both from ngspice), because
a change made by an internal delay between two time points makes d_cosim cut the step and drop the
inputs queued in it. With the reference generated inside the library, a DCO edge was lost about
once every 3 µs, which showed as a 2.3 % frequency glitch in the trace.

The blocks in the library compute their timing from the DCO edge times (``$realtime``) rather than
scheduling delays:

=================  ==============================================================================
Block              Model
=================  ==============================================================================
fb_divider         counts DCO half periods over 2N, I high for N of them and Q N/2 later
rfd                samples I and Q on the reference, flags a quarter turn up or down
delay_line         path delay of the lowest tap with ``turn`` set, strobe is ``req`` retimed on the DCO
pd                 fb_pd edge nearest ref_pd, early or late outside a window of one element;
                   in calibration dl_out against dl_ref, both from the same DCO edge
=================  ==============================================================================

The post-divider, the gate and the output buffer are not modelled, since no figure of the model
uses ``clk_out``. The replica, reference-buffer and divider delays are taken as zero and the
detector window as one element centred on zero. They only move the phase at which the controller
holds, not the loop's dynamics.

Fit at each corner
------------------

The bench measures two blocks at its own corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` before it runs the model.

The DCO runs once with its code changed every 2.6 ns (3.6 ns for the three slowest codes): (0, 0), (0, 511), (1, 0), (2, 0), (4, 0),
(7, 0), (7, 511) and (8, 0) as (coarse, fine). The periods are taken over the last 1.2 ns of each
code, because a capacitor switched off leaves its bottom plate floating and the period creeps for
about a nanosecond. The ring's period is close to linear in its switched capacitance, so it is fitted
as T0 + X + a·X²/T0, where X adds one weight for each coarse bit and the fine gain times the fine
code. The single-bit codes give the weights, and the curvature a is chosen so that band 7 at both
fine ends comes out best (0.39 % at tt, 0.37 % at ss and 0.39 % at ff). The band table then follows for all 16 bands.

A short line of ten elements at tap 9 and a copy at tap 0 give the element delay and the zero-code
path from one rising and one falling edge. Elements past a tap are static, so the short line
loads the path as the whole line does.

Runs and figures
----------------

The relock run starts from cold at N = 10 and writes N = 16 once lock has held 200 ns. Once lock
has held 200 ns at 6.4 GHz it holds for 20 µs, then steps the DCO period by one fine LSB for 8 µs
each way, and writes N = 10 again. A relock time runs from the RATE write until the lock flag is
high and the frequency is within 0.5 % of the target, both holding to the next step, so a later
loss of lock counts in the hold figure rather than in the relock time. The frequency is the least-squares slope of the DCO edges over the
last 10 ns. The bandwidth is 1/(2πτ), where τ is the time for the frequency error, averaged over
80 ns (two periods of the sigma-delta dither), to fall to 1/e of the one-LSB step and stay there
for 500 ns. The larger of the two directions is reported. At ss the first correction came 25 ns
after the step, in gear 2, and overshot to the other side, so τ there is the time to settle. One LSB is used because
two LSB (1100 ppm at tt) already exceed what the delay-line controller can follow, and lock is lost.

The firmware runs the scenario of the bring-up code (its own README has the steps) on the fitted
line, and then the short-line case in a library built with ``CORVALE_SHORT_LINE``, where the element
is set to 3 ps so that 39 elements span 117 ps, under one 6.4 GHz period. The figure is the sum of
the failures that the C code counts in both runs, and a run that does not reach its end fails.

The figures below come from ``signoff sim signoff/corvale.toml model`` at each corner (model
fitted to the schematic blocks at that corner).

=============================  =========================================  ========  ========  ========
Figure                         Meaning                                    tt        ss        ff
=============================  =========================================  ========  ========  ========
model.relock_up_us             4.0 to 6.4 GHz                             4.02      3.52      5.04
model.relock_down_us           6.4 to 4.0 GHz                             3.11      3.99      5.98
model.fll_bandwidth_mhz        frequency loop, one-LSB step               0.142     0.181     0.063
model.firmware_failures        C bring-up code, both runs                 0         0         0
model.hold_losses              losses of lock in 20 µs at 6.4 GHz         0         0         0
model.disturbance_losses       losses of lock over both one-LSB steps     0         0         0
model.cold_lock_us             cold start at 4.0 GHz (no limit)           4.07      3.87      6.09
model.element_ps               element delay of the fit                   10.5      14.9      7.74
model.cpu_minutes              whole bench, fits included                 5.2       4.9       6.4
=============================  =========================================  ========  ========  ========

An earlier logic lost lock once in the hold at ss. Lock was declared in gear 2, and at ss 6.4 GHz
lies in band 0 at fine code 76, where a fine LSB is about 900 ppm. The first quarter turn after
lock came 8.8 µs later in the same direction as the one before, so no reversal dropped the gear,
and its 2-LSB step moved the DCO by 1800 ppm, more than the delay-line controller follows at one
element per four reference cycles (14.9 ps in 10 ns, 1490 ppm at ss). The frequency filter now
drops gear 2 to gear 1 when lock rises, and raises a fine gear only on two steps in one direction
within a quarter turn at that gear's size, so the hold above keeps lock at every corner.

Band reach and its planted slip
-------------------------------

Bench ``model_bands`` runs the DCO fit alone and prints ``unreached_mhz``, the width of 3.90 to
6.60 GHz that no band reaches with its fine code between 1/8 and 7/8 of its range (the hand-off
points), with the outer fine ends allowed in the fastest and slowest bands. With binary weights each
carry steps one coarse LSB, and the hand-off range spans 1.5 of them, so neighbouring bands overlap
by half an LSB. The fault ``dco_coarse_weight`` enters the three coarse-0 capacitors in
attofarads, so each odd band sits on the even band below it and two LSB under the one above, with
a gap of half an LSB between their hand-off ranges. Across the corners and both temperatures the
fit then leaves 387 to 815 MHz unreached, against 0 MHz for the design. The row is checked at both ends of the temperature range, since
the bands move with the ring's speed.

Longer runs
-----------

``make model-sweep`` fits the model at tt and starts it from cold at every N and post-divide ratio.
``make model-drift`` starts it in lock at 6.4 GHz from preset codes, with the DCO made faster than
the table so that the target needs fine code 420, and then shrinks the period by 2 % over 40 µs,
like a ring cooling. The fine code must pass the hand-off at 448 and move to the next band. The
outputs are kept in ``doc/model_sweep_tt.txt`` and ``doc/model_drift_tt.txt``.

From cold every N locked at tt, in 4.07 µs (N = 10), 4.58 µs (12), 4.23 µs (14) and 3.36 µs (16).
The ratio does not change these times, because the model has no post-divider and lock is taken
on the undivided replica.

The drift run at tt lost lock four times, and the code never reached the hand-off. The first loss
came 21.9 µs into the run in band 2 at fine 440, eight LSB short of the hand-off, in gear 2: at
500 ppm a microsecond the residual grows by a fine LSB in about a microsecond, so two steps one way
come within a quarter turn, the gear rises to 2, and a 2 LSB step (1100 ppm at tt) outruns the
delay-line controller (10.5 ps in 10 ns, 1050 ppm). Each loss was followed by a new search and
lock (at 26.0, 31.9, 37.8 and 43.5 µs) with the same drift running. The drift of 500 ppm a µs is
far faster than any temperature change, so what this run shows is the controller's tracking rate,
not a temperature ramp, and the temperature ramp itself stays open.

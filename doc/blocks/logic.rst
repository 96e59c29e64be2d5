Loop logic
==========

The logic closes both loops in the 400 MHz reference domain. The frequency
filter turns quarter turns from the rotational detector into fine-code steps,
and the delay-line controller turns early and late from the phase detector
into single-element steps of the delay tap. The new tap reaches the line
through a req/strobe handshake, so the code registers change only on the
strobe that the line retimes to the DCO. Lock detection watches both. This
first cut starts from preset codes. Band search, calibration, the sequencer and
the register file are not built yet.

Modules
-------

===================== ==========================================================
Module                Contents
===================== ==========================================================
corvale_freq_filter   quadrant hysteresis, gears, fine steps, band hand-off
corvale_delay_ctrl    decision slots, step and wrap, waiting codes, req
corvale_tap_apply     sel and turn registers clocked by strobe
corvale_lock_detect   decision count, lock, sticky loss of lock
corvale_logic         top level, start-up, nsel and ratio
===================== ==========================================================

Ports of corvale_logic
----------------------

============== ===== ====== =====================================================
Port           Dir   Width  Use
============== ===== ====== =====================================================
clk_ref        in    1      400 MHz reference
rst_n          in    1      asynchronous reset, active low
up, dn         in    1      quarter turns (up: DCO slow), sampled on the rising edge
early, late    in    1      phase detector levels, sampled on the rising edge
strobe         in    1      req retimed to the DCO by the line
preset_coarse  in    4      coarse code at reset
preset_fine    in    9      fine code at reset
preset_delay   in    6      tap k at reset (0 to 39)
preset_m       in    6      elements per DCO period (1 to 39)
preset_gear    in    2      0, 1, 2, 3 for 32, 8, 2, 1 LSB
preset_load    in    1      start from the presets
n              in    5      N itself (even, 10 to 16)
ratio          in    2      0, 1, 2 for divide by 1, 2, 4
coarse         out   4      DCO coarse code
fine           out   9      DCO fine code
sel, turn      out   40     delay-line thermometer codes
req            out   1      a waiting code is ready
sample         out   1      high in the cycle before the compared reference edge
cal            out   1      0 (calibration not built)
lock           out   1      lock
loss_of_lock   out   1      sticky, armed by lock
gate           out   1      clk_out may run
restart        out   1      one-cycle pulse, launched on a falling edge
nsel           out   2      N/2 - 5
ratio_out      out   2      ratio
gear           out   2      gear index, for debug
============== ===== ====== =====================================================

The codes (coarse, fine, gear and the tap with its sel and turn) take the
preset ports as their reset value, so the DCO and the line see the preset
codes while rst_n is low. The presets must be steady during reset. Yosys maps
these registers to flops with an asynchronous load (111 of them), which an
ASAP7 mapping has to build from set/reset flops.

Frequency filter
----------------

We keep the direction of the last step and one bit that says the phase sits a
quarter turn behind it. A turn in the direction of the last step steps again,
unless it only returns the phase to where that step was issued. A turn the other
way is remembered, and a second one steps that way. A phase that dithers on a
quadrant boundary therefore gives no steps at all.

A step of direction opposite to the last one drops the gear first, so the
reversing step already uses the finer gear. Sixty-four cycles without a step
also drop the gear. The gear never rises again in this cut.

A higher code switches capacitance in, so up lowers the fine code and dn raises
it. The detector's levels are ignored at the first two reference edges after
reset, because its previous-sample flops hold no real sample until then. A step that takes the fine code above 448 moves the coarse code up one band
and the fine code down by 256 on the same edge, and one below 64 does the
reverse. In the end bands the fine code stops at 0 or 511, and the filter
reports saturation, which clears lock and sets loss_of_lock once lock has been
seen.

Delay-line controller
---------------------

A decision is taken every second reference cycle. sample is asserted in the
cycle before the compared reference edge, the phase detector compares on that
edge, and the decision reads early and late at the next rising edge, once the
detector's flops have settled. Early (the output edge comes too early) raises the tap
by one element and late lowers it. The tap stays inside 0 to 39. A step down
from tap 0 wraps up to tap M, and a step up from tap 39 wraps down to 39 - M,
so each wrap lands inside the line as long as 1 <= M <= 39. With M outside that
range the controller holds at the end instead of wrapping.

Every change goes out as two codes. The make code has sel set below the longer
tap and turn set from the shorter one, so both paths conduct, and the break code
is the new tap alone. For a step up from k this sets sel[k] and then clears
turn[k], and for a wrap down by M it sets turn[k-M..k-1] and then clears
sel[k-M..k-1]. The line model and the bench check that every state seen on sel
and turn is a pair of thermometer codes whose turning point the signal can
reach.

The handshake runs as follows, with the decision on rising edge E0.

========== ====================================================================
Edge       Action
========== ====================================================================
E0         decision, tap and make code registered
E1 rise    req rises (the make code has been steady for one cycle)
E1 + 0.2   strobe rises and loads the make code
E1 fall    strobe seen high, req falls
E2 rise    req rises again (the break code has been steady since E0)
E2 + 0.2   strobe rises and loads the break code
E2 fall    req falls
========== ====================================================================

req is the XOR of a rising-edge toggle and a falling-edge toggle, so it can rise
and fall within one cycle without a glitch. strobe is sampled on both edges
without a synchronizer, because the line returns it 0.1 to 0.3 ns after req,
far from either edge. The strobe-domain registers alternate between the make
and the break code on successive strobes.

Rules for the parts not built yet
---------------------------------

Two rules from the review of the plan bind the sequencer and calibration when
they are added. clk_out must be gated before any search or calibration,
whatever started it (a rate change or a loss of lock), and released only
through the post-divider restart after lock, with free_run as the one
documented exception. M must not stay fixed after lock: a second line repeats
the calibration while the first one tracks, and wraps use the updated M, since
a 15 % slowdown with supply and temperature makes a wrap by the old M miss by
several elements.

Lock detector
-------------

A decision counts as a step in the direction it asked for, wraps and held ends
included. Two steps in one direction on consecutive decisions restart the count
of 32, and a decision that holds breaks the run. Lock is asserted when the count
reaches 32 in gear 2 or 1. Once locked, four consecutive steps in one direction
(or fine saturation in an end band) clear lock and set loss_of_lock, which stays
set until reset. Lock can assert again afterwards.

Port order in d_cosim
---------------------

The generated outputs.h lists the 10-bit port ahead of the 32-bit ones. A d_cosim
instance of cosim_logic is written with every port most significant bit first:

::

   a_logic [ref_clk rst_n up dn early late strobe spare]
   + [lock lol gate restart nsel1 nsel0 ratio1 ratio0 gear1 gear0
   +  sel31 ... sel0  turn31 ... turn0
   +  sel39 ... sel32 turn39 ... turn32 coarse3 ... coarse0 fine8 ... fine0 req cal sample]
   + logic_model
   .model logic_model d_cosim simulation="./cosim_logic.so" delay=15p

The presets come from corvale_presets.txt in the working folder (one line
``coarse fine delay m gear n ratio``), and the run stops if the file is missing,
short or out of range. The smoke deck reads back coarse 5, fine 300, tap 37,
gear 2 and nsel 2 from the bridged outputs, and with early held high it sees the
tap step to 38 and 39 and wrap down by M = 20.

Testbench
---------

The testbench closes both loops around behavioural blocks: a DCO whose
frequency follows a binary-weighted band table (a coarse LSB 22 % of frequency
at code 0 and 4.6 % at the far end, a fine LSB 0.086 % to 0.018 %), a divider by
N with I and Q, a rotational detector, a line of 40 elements of 14 ps with a
40 ps zero-code path and the strobe retimed to the DCO, a phase detector with
a one-element window, and the post-divider. Every case runs a fixed number of
reference cycles. Throughout, the bench checks that sel and turn only change on
a strobe edge and always leave a path, that a tap moves by one element or wraps
by M from an end (559 wraps were seen in the last run), and that lock never
asserts in gear 32 or 8.

=============================================== ===============================================================
Case                                            Result of the last run
=============================================== ===============================================================
a: N 16, divide by 1, gear 1, 5 elements early  lock at cycle 94, held to cycle 800
b: 45 start errors from -11 % to +11 %, gear 32 no miss, gear 1 at cycle 152 to 322, final error within 0.049 %
c: N 10 to 16 at every ratio, 2 elements late   lock at cycle 76 to 80, 2N/P edges in all 40 windows
=============================================== ===============================================================

In case b the fine code starts at 256 and the budget is 4000 cycles.

The first sweep computed each case's DCO scale from a frequency that still
carried the previous case's scale, so the printed start errors were wrong
(the case at 0 % ended 100 LSB away from its start). The bench now resets the
scale first and checks the start frequency of every case.

The cases run in Icarus (``make logic-bench``, about 3.5 minutes). The reset
test (``make logic-reset``) releases reset with the detectors quiet and finds no
unknown output bit. One Yosys pass over the RTL gives 1069 generic cells,
of which 111 are the asynchronous-load flops of the preset codes. No calibration
case is in the bench yet, because calibration is not built.

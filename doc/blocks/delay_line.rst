Delay line and phase detector
=============================

Delay line
----------

The line is 40 copies of ``dl_element``, three NAND2 gates each. The forward NAND passes the
DCO edge to the next element (``forward_out = NAND(forward_in, sel)``), the turn NAND hands it to
the return chain (``turn_out = NAND(forward_in, turn)``), and the return NAND carries it back
towards the input (``return_out = NAND(turn_out, return_in)``). The logic drives a thermometer
code: for tap k, sel is asserted below k and turn from k upwards. A path that turns at element k
passes 2k + 2 NANDs and is non-inverting. Every element beyond the tap sits with its forward net
high, its turn net low and its return net high, so it draws no switching power. The last element's
``return_in`` is tied high.

The non-inverting NAND of the specification is the output stage ``dl_output`` (a NAND2 with one
input tied high, then an 8-fin inverter). Its NAND loads ``r0`` exactly like the next return
NAND would, so element 0 is matched to the others, and its inverter drives the post-divider clock
input and the detector.

``dl_ref`` comes from a second ``dl_element`` wired as code 0 (sel low, turn and return_in high)
and a second ``dl_output``. A ``dl_load`` (an inverter of 23 fins each side) hangs on ``dl_ref`` so
that the replica's output stage sees the same 46 fins of gate that the post-divider and its replica
put on ``dl_out``. If the post-divider input changes, ``dl_load`` must follow it.

.. list-table:: Ports of ``delay_line`` (spice/delay_line.sp), in netlist order
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``dco_dl``
     - in
     - DCO clock from the isolation buffer, drives element 0, the replica and the strobe flop
   * - ``sel0`` to ``sel39``
     - in
     - forward enables, asserted below the tap
   * - ``turn0`` to ``turn39``
     - in
     - turn enables, asserted from the tap upwards
   * - ``req``
     - in
     - code request level from the logic
   * - ``dl_out``
     - out
     - delayed clock to the post-divider and the detector
   * - ``dl_ref``
     - out
     - zero-code replica output to the detector
   * - ``strobe``
     - out
     - ``req`` retimed to the DCO
   * - ``vdd``, ``vss``
     - supply
     -

Element sizing
--------------

The forward and return NANDs have 2 fins, the turn NAND 1 fin. The turn NAND is passed once per
path, so making it small takes load off the forward net. The toggling input of each NAND sits on
the nfet nearest the output, and sel and turn are at the bottom of the stacks. For the return NAND
that puts ``return_in`` on top, because every element between the tap and the input passes its
edge through ``return_in``. That ordering alone took about 2 ps off the element at tt compared with
a first sizing study that had the turn net on top.

A sizing study on hand-written NAND chains (run folder, not a project bench) gave these element
delays for the three NAND widths, before the stack order was changed:

.. list-table:: Element delay in ps, NAND chain study (forward, turn, return fins)
   :header-rows: 1

   * - Fins
     - tt
     - ss 125 C
     - ff -40 C
   * - 1, 1, 1
     - 16.4
     - 24.5
     - 11.3
   * - 2, 1, 1
     - 14.2
     - 21.0
     - 9.9
   * - 2, 1, 2
     - 11.9
     - 17.1
     - 8.7
   * - 3, 1, 3
     - 10.5
     - 14.6
     - 7.8

We took 2, 1, 2. In the line itself the element came out faster than in the study (see the results
below), so the margin at ff cold is smaller than the study suggested.

Strobe
------

``dl_strobe`` is a C2MOS master-slave flop with its own clock inverter, clocked on the rising edge
of ``dco_dl``. A TSPC flop was not used here because its output glitches on every clock edge while
the data is low, and a glitch on ``strobe`` would be taken by the logic as a code update. The logic
applies each code change about 30 ps after ``strobe`` rises (15 ps output cell and 15 ps bridge
edge), so at tt the change lands about 57 ps after an edge enters the line. At that moment the edge
has passed elements 0 to 8 and the next edge is half a period away, so those elements switch with
steady inputs. The falling clock edge would give the same offset modulo half a period, since both
edges travel the line.

Note that one strobe timed at the line input cannot keep every element's inputs steady for every
code. An edge is always passing some element, and at tt that element is near element 10 when the
code lands. A tap there (or a wrap whose first bit is there) switches while its forward input is
moving. The known fix is a strobe path matched to the line, so that each element's code change
travels with the clock edge. It is not built in this version.

Make-before-break
-----------------

While two taps are enabled, the return chain is a NAND of two copies of the same waveform, one
element apart. One output edge follows the shorter tap and the other follows the longer one, so
the duty cycle moves by about one element and no edge is lost or added. The bench ``delay_steps``
checks this at 6.4 GHz and tt, starting at code 3 with code changes placed 55 ps after each rising
edge of ``dco_dl``: a step up (sel3, then turn3), a step down (turn3, then sel3), a wrap up by 13
(sel3 to sel15, then turn3 to turn15) and a wrap down by 13. Each state is held for five DCO
periods.

The run confirmed the reasoning with one addition. With two taps enabled, the rising edge of
``dl_out`` moved to the longer tap at once and the falling edge stayed on the shorter one (high
time 94 ps and low time 63 ps against 78 ps). No edge was lost or added at any of the eight
changes (counted at 25, 50 and 75 % of the supply). When the turn bits of a wrap up are released,
one edge of ``dl_out`` arrives about 15 ps early and the next interval is long by the same amount,
so the shortest pulse seen was 41 ps (at the 25 % or 75 % level) and the output periods ranged from
110 to 187 ps around the wrap. This is the one-element distortion of the dual-tap state plus the
wrap's own step. The wrap by 13 was short of a period by 18 ps because M at tt is 15, not 13. The
step and wrap were not run at ss or ff.

Phase detector
--------------

``pd`` is a flat leaf of 81 transistors. Two NAND2 multiplexers select ``fb_pd`` and ``ref_pd`` in
tracking (``cal`` low) or ``dl_out`` and ``dl_ref`` in calibration, with the same input load on
every port. The reference side (``ref_side``) passes a clock gate (a NAND) and an inverter pair to
become the comparison clock ``clk_d``, and both comparison flops capture on its falling edge, which
is the reference side's rising edge. The late flop samples the feedback side (``fb_side``)
directly, and the early flop samples it through the matched element (three NAND2 of the line's
sizes, with sel, turn and return_in tied high) as ``fb_late``. Late is asserted when ``fb_side``
has not risen by the flop's setup time before ``clk_d`` falls, early when ``fb_late`` has. Between
the two thresholds neither output is asserted.

The clock gate alone puts the clock's edge midway between ``fb_side`` and ``fb_late``. Each flop
needs its data about 7 ps ahead of the clock at tt, though, so without the inverter pair both
thresholds sit one setup time towards an early feedback and the window runs from about 0 to one
width. The pair delays the clock by about that setup time. For example, at tt ``fb_side`` crosses
11.4 ps after ``fb_pd`` and ``fb_late`` 27.4 ps after it, the midway clock came 19.3 ps after
``ref_pd``, and the window was -1.4 to +15.1 ps. With ``clk_d`` it is -8.7 to +7.0 ps.

``sample`` gates the comparison clock. The third flop retimes ``sample`` on the falling edge of
``ref_side`` into the enable of the clock gate, so the enable only moves while ``ref_side`` is low
and the gated clock cannot glitch. The comparison flops then capture only on the edge that ends
the cycle in which ``sample`` is asserted, and ``early`` and ``late`` hold until the logic samples
them on the next reference edge. We chose this over gating the outputs because it keeps the flops
from toggling at the DCO rate in calibration outside the decision cycle and needs no output gates.
In calibration the enable flop samples a reference-domain level with a DCO-domain clock, so it can
go metastable at the edge of the sample window. The worst case is one comparison more or less in
that window.

All three flops are falling-edge TSPC flops (9 transistors), with output inverters on the
comparison flops. Their outputs are dynamic while the clock is high, which is up to 3.75 ns when
``sample`` holds the clock off. Leakage over that time was not checked at ss 125 C.

Results
-------

.. list-table:: Delay line, schematic, ``signoff sim ... delay_line`` (6.4 and 4.0 GHz)
   :header-rows: 1

   * - Figure
     - tt 25 C
     - ff -40 C
     - ff 125 C
   * - ``span_ps`` (code 39 less code 0)
     - 410.6
     - 302.6
     - 350.9
   * - ``element_ps`` (span / 39)
     - 10.53
     - 7.76
     - 9.00
   * - ``element_min_ps``
     - 9.34
     - 7.01
     - 8.15
   * - ``element_max_ps``
     - 10.61
     - 7.79
     - 9.04
   * - ``dl_ref_skew_ps`` at code 0
     - -0.10
     - -0.07
     - -0.08
   * - delay at code 0
     - 29.6
     - 22.5
     - 26.4
   * - strobe clock-to-q
     - 26.7
     - 17.8
     - 20.6

The span and element delay are the same at 6.4 and 4.0 GHz within 0.05 ps. The row
``delay_span`` (275 ps at ff) is met at -40 C with 10 % margin and at 125 C with 28 %. The mean element meets the
7.5 ps aim at ff cold, but the shortest element (7.0 ps) does not. The element at ss 125 C was not
run in the line bench; the chain study suggests 16 to 17 ps.

.. list-table:: Phase detector, schematic, ``signoff sim ... pd`` (skew of ref_pd less fb_pd, 6.4 GHz feedback)
   :header-rows: 1

   * - Figure
     - tt 25 C
     - ss 125 C
     - ff -40 C
   * - ``window_lo_ps`` (late stops)
     - -8.67
     - -12.03
     - -7.13
   * - ``window_hi_ps`` (early starts)
     - 6.99
     - 10.55
     - 4.66
   * - ``window_centre_ps``
     - -0.84
     - -0.74
     - -1.24
   * - ``window_ps``
     - 15.66
     - 22.58
     - 11.79
   * - ``sign_errors``
     - 0
     - 0
     - 0

The bench drives ``ref_pd`` from the reference buffer and ``fb_pd`` from the post-divider's
replica, fed with 6.4 GHz from the line's output stage, as in the loop. Each reference cycle
places one skew, and the decision is read half a cycle later. The window's edges are the
midpoints between the last late and the first neither decision and between the last neither and
the first early decision, each known to 0.5 ps. This is the model bench's definition, and the two
benches share the deck. The sign check covers -39 to +39 ps in 6 ps steps. Beyond a quarter of the
feedback period the flops begin to see ``fb_pd``'s falling edge, so that range is left out.

The window is about 1.5 line elements wide at every corner. The matched element passes the 1-fin
turn NAND where the line's element passes the 2-fin forward NAND, which is the likely reason.

Not done
--------

* The line bench at ss 125 C.
* Calibration mode (``cal`` high), whose comparison moved with the clock delay as well. The
  ``sample`` gating runs in the closed-loop runs but has no bench of its own.
* A window one element wide.
* Steps and wraps at other codes, frequencies and corners, and at codes where the change lands on a
  moving input.
* The matched strobe path.

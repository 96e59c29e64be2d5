Random jitter
=============

ngspice has no periodic noise analysis, and its devices are silent in a transient, so clk_out's
random jitter is an estimate. We take the ring's impulse sensitivity from small charge kicks in a
transient of the transistor DCO, each device's noise current from ``.noise`` at the ring's bias
points, and combine them with Hajimiri's model. The bench is ``noise`` (``benches/noise.py``), and
the budget is ``corvale/noise.py``. Every figure here comes from the schematic and is an estimate
from device noise and simulated sensitivities, not a noise simulation.

Method
------

The bench works on the DCO with its real loads (the divider's clock buffer on dco_fb, element 0,
the zero-code replica and the strobe on dco_dl), as the DCO bench drives it. It first searches the
code nearest 6.4 GHz with short probes at 50 steps a cycle, by secant steps on the period, and
keeps the fine code near mid-range as the band search does.

At that code one transient at 200 steps a cycle gives the sensitivities. After five settled
cycles, 16 kicks land on the element's forward NAND output (dl_f1), eight around its rising edge
and eight around its falling edge, and then 36 kicks of 4 fC land on the ring, one a cycle,
rotating over ring1, ring2 and ring3 and moving 1/36 of a cycle each time. Each node gets 12 kick
phases across one cycle. A kick's sensitivity is the change of the ring's excess delay across
it, taken as the mean deviation of all six ring crossings from the settled grid, half a period
after the kick. The unkicked edges scatter by under 1e-4 ps around their grid, against shifts of
up to 0.6 ps. At tt, 8 fC gave the same sensitivities as 4 fC.

For the sources, ring1 to ring3, dl_mid, dco_dl and dl_f1 are held by voltage sources at their
transient values at 24 points along the cycle and at the 16 stage kick times, with the supply at
its transient level. A 1 V/A sensor on each holding source turns the node's short-circuit current
into the output of ``.noise``, so each device's contribution there is its noise current into that
node. The white part is read at 10 GHz and the flicker part (the model's ``1overf`` term) from
1 MHz to 10 GHz.

Noise budget
------------

With the sensitivity h(τ) in seconds per coulomb, a white source of density S(τ) adds
⟨h²S⟩/(2πf)² to the one-sided spectrum of the excess time, where ⟨⟩ is the mean over one cycle.
Each device's flicker noise is taken as one slow current whose size follows the bias along the
cycle, so only ⟨h√S(f)⟩ reaches low offsets and it adds ⟨h√S(f)⟩²/(2πf)². These are Hajimiri's
Γ_rms and Γ_dc terms written in time units. The phase noise is L(f) = (2πf₀)²S(f)/2, and the rms
jitter is the root of S integrated from 1 to 100 MHz.

The delay line holds the output phase, but its detector makes no decision while the skew stays
inside its window of about one element, and at a window edge the controller steps one element, so
the output error is the DCO's random walk folded into the window. A walk S = b/f² has a diffusion
constant D = π²b, and its slowest mode in a window w decays at D(2π/w)². That rate sets the
corner of a first-order high-pass on the DCO's phase noise, capped at one decision every two
reference cycles. We take w as one element, twice the forward NAND's delay at the bench's code.
The corner comes out near 0.15 MHz, so the loop removes almost nothing between 1 and 100 MHz.
The frequency loop's residual ramp, which makes the controller step more often, is left out,
because it would only raise the corner and lower the figure.

The driven stages (the isolation buffer, the delay line, the post-divider and the output buffer)
are estimated from the forward NAND. Its kicked edge gives h around each edge, and the held points
give the sources there. Each edge then carries a white variance of ½∫h²S dτ, which spreads evenly
up to half the clock rate, and a flicker spectrum (∫h√S dτ)². The worse of the two edges stands
for every stage. The line counts 83 stages at its worst tap (40 forward NANDs, one turn NAND, 40
return NANDs and dl_output's two stages), and the buffers and post-divider count 8 (two in the
isolation buffer, four through the post-divider's retiming path and gate, and out_buffer's two).
Larger stages have less jitter per edge than the 2-fin NAND, so this estimate errs high.

Results
-------

The runs are ``signoff sim signoff/corvale.toml noise --corner C`` on the commit that adds the
bench. Phase noise is the sum of all sources.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Code, frequency
     - 2/278, 6.397 GHz
     - 0/81, 6.389 GHz
     - 7/276, 6.406 GHz
   * - ISF rms, mean (s/C)
     - 72.4, 4.4
     - 103.7, -4.6
     - 49.6, 15.5
   * - Phase noise at 1 MHz, 10 MHz (dBc/Hz)
     - -92.9, -115.8
     - -91.8, -113.8
     - -94.4, -118.1
   * - Loop corner (MHz)
     - 0.157
     - 0.123
     - 0.180
   * - rj_dco_ps (free-running DCO)
     - 0.673 (0.676)
     - 0.798 (0.800)
     - 0.553 (0.557)
   * - rj_line_ps
     - 0.119
     - 0.172
     - 0.066
   * - rj_post_ps
     - 0.037
     - 0.053
     - 0.021
   * - rj_rms_ps (at most 5 ps)
     - 0.684
     - 0.818
     - 0.557
   * - CPU minutes (estimate)
     - 0.74 (1.89)
     - 0.81 (1.98)
     - 0.84 (1.97)

The worst corner is ss at 0.82 ps, against the specification's 5 ps. The architecture's budget
of 4.1 ps took flicker and excess noise as a factor of 4 to 5 over the oscillator bound, and with
the kit's default flicker parameters the estimate lands far below that. The DCO holds 95 % or more
of the variance at every corner.

.. image:: phase_noise.png

The plot shows the ss run, drawn by ``make phase-noise-plot`` (``doc/plots.py noise``).

Limits of the estimate
----------------------

- Flicker uses the model cards' default noise parameters, since the kit sets none. No run with
  other flicker parameters has been made.
- Only the six held nodes see device noise. The stack node of ring1's stage and the switch nodes
  settle to their own operating point, so their devices reach the ring through that point's
  impedances.
- Flicker at different bias points is taken as fully correlated within a device, which is the
  usual cyclostationary model.
- The 36 kick phases sample the ISF at 12 points a node, with linear interpolation between them.
- Supply, reference and substrate noise are not part of the figure.

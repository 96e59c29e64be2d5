DCO
===

Design
------

The DCO is a three-stage ring of large inverters whose nodes carry switched-capacitor banks.
The first stage is a NAND2 with ``en``, so the ring stops with ``ring1`` high when ``en`` is low.
A small 4-fin pull-up on ``en`` holds that state, and the NAND's two series nmos devices are
twice the inverter width so that all three stages drive alike.

The ring devices are 330 fins each. The jitter budget in the architecture (Budgets) asks for at
least 5 mW in the ring at 6.4 GHz and tt, and in a ring the supply power is nearly independent of
the load capacitance, because a heavier node only slows the ring down. The fin count is
therefore set by power, and the highest frequency is then set by a fixed 250 fF capacitor on
each node. A ring with all capacitors out must still reach 6.60 GHz at ss and 125 °C with
capacitors +20 %, and with all in it must reach 3.90 GHz at ff and -40 °C with capacitors -20 %.
With the ring speed ratio we measured between those corners (about 2.0 at a fixed load, plus
the 1.5 of the capacitor spread) this needs a tuning ratio of about 5.2 at tt, more than the 4.3
of the frequency plan.

Each ring node has 13 binary-weighted units, 4 coarse and 9 fine. A unit is an ideal capacitor
from the ring node to a switch node and an nmos switch from there to ``vss``, gated directly by
the code bit, so a 1 puts the capacitor in. The coarse LSB step is 90 fF and the fine LSB step is
90/256 fF, so the fine MSB equals the coarse LSB and the full fine span is two coarse LSB.

Switched off, a unit still loads the ring through the switch node's wire (``cwire``) and the
switch's drain junction and overlap (0.0113 fF a fin, from an AC run at tt), in series with the
unit capacitor. The on-off step of a capacitor C over an off load Cp is C·C/(C + Cp), so each
unit capacitor is made larger than its nominal step until that expression equals the step.
For the fine LSB this means 0.472 fF for a 0.352 fF step. The switches are sized for 4 ps of
on-resistance times capacitance (5.44 kΩ a fin at tt), with one fin as the minimum.

Every off switch node has a DC path to ``vdd``, so it sits near ``vdd`` and never swings below
ground, where the off switch would conduct in reverse twice a cycle and make a unit's weight
depend on its history. On the coarse units and fine5 to fine8 it is a keeper, a 1-fin pfet gated
by the unit's own bit in series with a resistor, so it is on only while the unit is off. Each
keeper is as weak as holds its node within 200 mV of ``vdd`` against the off switch's leakage at
ff and 125 °C (6.9 nA a fin), because its conductance loads the ring node through the unit
capacitor: keepers held to 70 mV took 0.7 LSB off the 255 to 256 carry. The kit draws only 20 nm
gates, so the resistor sets the strength. A keeper as strong as one fin would be an AC ground for
the small units and cancel most of their step, so fine0 to fine4 have bleeders instead, plain
resistors to ``vdd`` of at least 300 kΩ.

.. list-table:: DC paths of the switch nodes (each on all three ring nodes)
   :header-rows: 1

   * - Unit
     - Path
     - Reason
   * - coarse3, coarse2, coarse1, coarse0
     - 1-fin pfet and 27, 62, 130, 270 kΩ
     - about 190 mV under ``vdd`` at ff and 125 °C
   * - fine8, fine7, fine6, fine5
     - 1-fin pfet and 270 kΩ, 560 kΩ, 1.1 MΩ, 2.2 MΩ
     - about 190 mV under ``vdd`` at ff and 125 °C
   * - fine4, fine3, fine2, fine1, fine0
     - 300, 390, 510, 680, 820 kΩ
     - 0.5 to 1.8 ns with the unit, so a released unit settles inside a reference cycle, and
       at most 0.02 LSB of the unit's step lost at 2.5 GHz

Every resistor is multiplied by ``res_scale``. The keepers cost the fastest code 1.1 % at ss and
125 °C (6.843 against 6.922 GHz without any DC path, 2 ps runs made while designing).

Two isolation buffers take ``dco_fb`` from ``ring1`` and ``dco_dl`` from ``ring2``. Their first
stage (12 fins) puts about 1 fF on the ring. The second stage is sized for what it drives: 6 fins
on ``dco_fb``, whose only load is the divider's 3-fin clock buffer, and 32 fins on ``dco_dl``,
which feeds the line's first element, its replica and the strobe.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - en
     - in
     - high runs the ring, low stops it with ring1 high
   * - coarse3 .. coarse0
     - in
     - coarse code, 1 switches the capacitor in
   * - fine8 .. fine0
     - in
     - fine code, 1 switches the capacitor in
   * - dco_fb
     - out
     - to the feedback divider's divide-by-two clock
   * - dco_dl
     - out
     - to the delay line input, its replica and the retiming flop clock
   * - vdd, vss
     - supply
     -

The cell has 79 transistors (8 in the ring, 8 in the buffers, 39 switches, 24 keepers) and
39 resistors.

Testbench
---------

The bench ``dco`` (``benches/dco.py``) drives every code bit from a DC source and loads both
outputs with the cells that follow them in the product. ``dco_fb`` drives the feedback divider's
clock buffer ``fbd_clkbuf`` (a 3-fin inverter, then 8 fins). ``dco_dl`` drives the delay line's
element 0 at an in-lock code (``sel`` high, ``turn`` low), the zero-code replica element and the
clock of the strobe flop ``dl_strobe`` with ``req`` held low. The frequency of ``dco_fb`` is
measured over 20 rising edges from the fourth. Each run is one deck, and the run length comes from
a linear fit of 1/f against the code index between the two extreme codes, which are probed first.

The loads run from their own supply, so the reported power is the ring's and its buffers' alone.
That supply rises over the first 30 ps of each run. With the strobe flop powered at the operating
point, where the ring sits balanced at mid-supply, the operating point did not converge at several
codes at tt and -40 °C, even with 100 MΩ from every node to ground and the flop's nodes started at
their levels.

Beyond these cells each net carries what the product hangs on it, as a capacitor of 0.058 fF for
every gate fin plus the wire. The figure per fin is the input charge of a 4-fin inverter driving
1 fF at tt and 25 °C, Miller charge included, over the supply.

.. list-table:: Second-stage loads of the DCO bench
   :header-rows: 1

   * - Net
     - What it drives in the product
     - Load
   * - ``ck`` of ``fbd_clkbuf``
     - ``fbd_div2`` and three TSPC clocks, two of them through the muxes that pass ``ck`` at N = 16
     - 36 fins (2.09 fF) and two more nets of wire
   * - ``forward_out`` of element 0
     - element 1's forward and turn NANDs
     - 6 fins (0.35 fF)
   * - ``return_out`` of element 0 and of the replica
     - the NAND input of an output stage ``dl_output``
     - 4 fins (0.23 fF)
   * - ``strobe``
     - the D pin of a logic flop
     - 0.59 fF

The sign-off configuration hands the bench the three load cells with the ``dco``. Run by hand with
the ``dco`` alone, ``benches/dco_sweep.py`` adds them from their schematic netlists in
``build/netlist``.

Every measured run starts from the operating point with ``en`` high, where the off switch nodes
already sit at their level in oscillation. A ring started by raising ``en`` runs slow for about
8 ns while the keepers bring those nodes back, and one short run a job checks that start. The
step ceiling is 1/50 of the code's period, at most 3 ps and at least 1 ps. Both codes of each
carry take 1/150 of the period within the same bounds, since a carry is only a few hundred ppm. That
is 1 ps in the fast bands, where band 7 at ff and -40 °C read 0.5 LSB off at 50 steps a cycle, and
up to 3 ps in the slowest. With the real load, ``dco_fb``'s former
32-fin stage gave edges under a picosecond, across which the device model can return NaN, and
ngspice then stops with "Timestep too small". The stage now has 6 fins. A run that still stops
this way is run again one picosecond lower, down to 1 ps, and the bench's log says so.

It runs both fine ends of every band, the carries 127 to 128, 255 to 256 and 383 to 384 in the
top band and 255 to 256 in bands 7 and 15, and the code nearest 6.4 GHz with its neighbours
8 LSB away. Then fine0 is released at the 6.4 GHz code (the code with fine0 set), driven from a
20 ps source through two 4-fin inverters, as the sigma-delta modulator toggles it at the
reference rate. The same deck without the toggle is run beside it, and the phase lead of the toggled
run's edges over the untoggled one's is fitted with a line over 20 periods before the toggle and
over 20 periods from 4 ns after it. The bench reports the step, the share of the step's phase
that the first reference cycle (2.5 ns) shows, and the effective time constant, the gap of the
two lines at the toggle over the step. The time to come within 10 % is ln 10 of those, exact
for an exponential settling.

The bench prints its device count, its time points and its CPU minutes, and before the first run
an estimate of them. The settling and lock benches can call ``sweep`` in ``benches/dco_sweep.py``
to find preset codes at their own corner.

Results
-------

Schematic, from ``signoff sim signoff/corvale.toml dco --corner C --at temp=-40,125`` at each
corner, with the loads of the Testbench section and dco_fb's 6-fin stage (commit 7fbf488), six jobs
at a time on a shared machine. Limits in brackets are the specification's.

.. list-table:: Figures of the six jobs
   :header-rows: 1

   * - Figure
     - tt -40 °C
     - tt 125 °C
     - ss -40 °C
     - ss 125 °C
     - ff -40 °C
     - ff 125 °C
   * - fmin_ghz [at most 3.90]
     - 2.1861
     - 1.9764
     - 1.3331
     - 1.2105
     - 3.6324
     - 3.2999
   * - fmax_ghz [at least 6.60]
     - 11.8711
     - 10.5263
     - 7.6982
     - 6.8539
     - 18.2163
     - 16.1047
   * - overlap_pct [at least 20]
     - 52.57
     - 52.61
     - 51.89
     - 52.64
     - 52.51
     - 52.56
   * - fine_lsb_min_pct
     - 0.0203
     - 0.0205
     - 0.0205
     - 0.0207
     - 0.0200
     - 0.0202
   * - fine_lsb_max_pct
     - 0.0710
     - 0.0713
     - 0.0771
     - 0.0767
     - 0.0668
     - 0.0647
   * - step_c0_f127_lsb
     - 1.429
     - 1.389
     - 1.391
     - 1.367
     - 1.462
     - 1.343
   * - step_c0_f255_lsb
     - 1.373
     - 1.420
     - 1.298
     - 1.347
     - 1.375
     - 1.443
   * - step_c0_f383_lsb
     - 0.923
     - 0.940
     - 0.863
     - 0.867
     - 0.942
     - 0.929
   * - step_c7_f255_lsb
     - 0.597
     - 0.500
     - 0.543
     - 0.475
     - 0.620
     - 0.517
   * - step_c15_f255_lsb
     - 0.064
     - -0.093
     - 0.104
     - -0.151
     - 0.183
     - -0.100
   * - code nearest 6.4 GHz
     - 3/159
     - 2/210
     - 0/211
     - 0/74
     - 7/276
     - 6/264
   * - power_mw at that code
     - 5.81
     - 5.33
     - 3.81
     - 3.45
     - 8.60
     - 7.91
   * - lsb_toggle_step_lsb
     - 1.06
     - 1.14
     - 1.14
     - 1.34
     - 1.04
     - 1.05
   * - lsb_settle_share_pct
     - 98.1
     - 103.2
     - 99.7
     - 100.0
     - 98.6
     - 99.3
   * - lsb_settle_10pct_ns
     - 1.052
     - 0.702
     - 0.347
     - 0.158
     - 1.451
     - 0.997
   * - lsb_settle_tau_ns (floor)
     - 0.058 (0.457)
     - -0.029 (0.305)
     - 0.010 (0.151)
     - 0.007 (0.069)
     - 0.016 (0.630)
     - -0.034 (0.433)
   * - time_points
     - 168,938
     - 178,881
     - 228,605
     - 245,203
     - 140,125
     - 142,544
   * - cpu_minutes
     - 4.34
     - 4.44
     - 5.61
     - 5.86
     - 3.94
     - 3.67

The fine LSB and the carries are measured on the bank as built, with its keepers and bleeders.
The worst fine step is measured in units of the band's mean LSB. In the top band the frequency
falls by a factor of 1.46 across the fine range, and since the local LSB follows f², the local
LSB at fine code 128 is already 1.2 mean LSB, so the top band's carries read high. The 255 to
256 carries of bands 7 and 15 are where the keepers' load on the ring nodes shows (design notes).
With the 4-fin stand-ins as loads, band 15 read 2.78 LSB at tt and 125 °C and -0.97 LSB at ff and
125 °C, where the code was not monotonic. With the real loads it read 0.04 to 0.24 LSB at every
corner, a run at tt and 125 °C with 1 GΩ from every node to ground (commit 9921ca3) read
3.60 LSB, and with dco_fb's 6-fin stage it reads -0.15 to -0.07 LSB at 125 °C. The band-15 carry
therefore moves by several LSB with changes that leave the ring alone, and this bench does not
resolve it. It stays open in the pending list.

The released fine0 shows its whole step within the first reference cycle at every corner. Its
effective time constant is under the noise floor of the fit, so the time to 10 % printed is
ln 10 of the floor, an upper bound, and the step settles within about a DCO cycle. With the
switch nodes floating the same release had a tail of about 6 ns.

The six jobs took 27.9 CPU minutes in all, the longest 5.9 (ss and 125 °C), against a share
of 25 CPU minutes in the run table. With the stand-ins, at commit 0b86ba9 and run the same way,
they took 22.9, and with the real loads and the 32-fin dco_fb stage 33.9, when 18 runs at -40 °C
stopped on the device model's NaN at 3 ps and ran again lower. The load cells raise the deck from
97 to 125 devices. The carries' step of 1/150 of the period and the 6-fin stage, which leaves 4
such reruns at ff and -40 °C, brought it to 27.9. The bench's own estimate before its first run
is about three times what a job takes, since this deck needs fewer Newton iterations a point than the settling deck behind the estimate.


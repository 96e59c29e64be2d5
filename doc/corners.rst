Doubled wire loads and crossed corners
======================================

Nothing analog is drawn on ASAP7, so the layout step of this IP is a rerun of the benches with
every wire load doubled, from ``cwire`` = 0.15 fF to 0.30 fF. Two make targets run outside CI and
write their tables here; both tables are generated (``benches/corner_tables.py``), and this page
reads them.

Doubled wire loads
------------------

``make wires`` copies the tree with every bench deck's ``.param cwire=0.15f`` set to 0.30 fF
(``benches/corner_tables.py double``, which fails if a deck keeps 0.15 fF), runs every block bench
and both closed-loop runs at tt, ss and ff there with ``signoff sim``, and compares each row with a
whole sign-off run at 0.15 fF. The run recorded here compared the clean-clone CI run at commit
3f1658a with ``make wires`` at c834319 (the benches of both are the same; an uncommitted change to
the agreement bench, which the wire run does not run, was in the tree). The DCO and detector
benches were then run again in the same copy, after two bench faults that the first run showed were
mended (below). The run took 151 CPU minutes in all (``build/wires/costs.txt``), schematic
throughout.

.. include:: wire_loads_table.rst

signoff's ``values.csv`` leaves out every figure of a row when one of its runs gives none, so a row
with "no value" at 0.30 fF may still have figures at the other corners. Read from the benches'
logs of the same run: the settling run at tt locked at cycle 38 with 11.4 ps of offset and 16.2 ps
peak-to-peak, and at ff at cycle 38 with 5.1 ps and 14.2 ps; the detector's window at tt is -10.0
to +11.1 ps (centre 0.52 ps) and at ff -7.8 to +6.9 ps (centre -0.41 ps).

What doubling the wire load moves, and what would restore each margin that it takes below zero:

- The DCO hardly moves (its ring nodes carry the switched capacitors): the top frequency at ss and
  125 °C falls from 6.843 to 6.802 GHz against the 6.60 GHz limit, and every band overlap stays
  above 51 %.
- The delay line slows by about a fifth (element 9.44 ps at ff and -40 °C against 7.76 ps, delay_line bench), so the
  span grows from 302.6 to 368.1 ps and its margin rises.
- The settling run fails at tt and ss, but not by losing lock. At tt the loop locked at cycle 38 as
  at 0.15 fF, and the run fails because its wrap up did not come inside the window: the start tap
  is placed from the drift so that the tap crosses the top of the line at cycle 47, and with the
  detector's window at 21 ps, about 1.5 of the slower elements, the tap reached 39 only at the
  end. Placing the start tap from the window measured at the run's own corner and load would
  restore it. At ss the lock flag rose at cycle 50 instead of 38, nine cycles before the end, so
  the 16-cycle window did not fit. Its waveform shows why: the run starts with fb_pd 30.8 ps early
  (1.5 elements of 20.2 ps), and the tap then holds at 31 for 14 cycles while the DCO's drift
  carries the skew to 70 ps early, because from about 31 ps on the detector raises early and late
  together (see the detector below), which the controller takes as no decision. Only when the next
  fb_pd edge becomes the nearest does it step down, three times, and then hold and lock. So the
  detector's range, not the loop, sets this miss, and the sharper fb_pd edge below would restore
  it.
- The ten-cycle run still locks at tt and ff, with offsets of 3.3 and 0.4 ps; at ss it loses the
  pulse of the wrap down as at 0.15 fF (pending item strobe_matched), and its peak-to-peak rises
  from 136.1 to 142.5 ps.
- The detector at ss raises early and late together at a skew of 33.6 ps, inside the ±39 ps that
  the bench judges, where at 0.15 fF both came up only beyond about 50 ps. So at ss the falling
  edge of the slower fb_pd reaches the sampling flops within the range that the loop can reach,
  pd_sign counts one error, and no window can be formed there. On the coarse run's 6 ps grid the
  detector answered neither from -8.6 to +15.6 ps, so the window is about 30 ps wide there and
  off centre by about 3 ps, against 22.6 ps and 0.8 ps at 0.15 fF; the replica delay grew from
  70.3 to 78.4 ps. A sharper fb_pd edge, from a
  stronger replica output or less load on it, would move that region back out.
- The delay-step bench finds more short pulses on the wrap down: 2 at tt (none at 0.15 fF) and 5 at
  ss (1), all on the wrap down from tap 0. The staged wrap down of the architecture would restore it
  (pending item strobe_matched).
- The divider, detector, post-divider and restart rows move by less than 1 % of their margins, and
  the power at tt rises from 5.88 to 5.91 mW.

Two bench faults showed first, and both are mended:

- The DCO bench at ss, 125 °C and 0.30 fF stopped with "measure t_last out of interval" at code
  15/511: the run's length came from a probe's first two periods, which run faster than the
  settled ring, and the last edge fell after the end. A run that ends before its last edge now runs
  once more, half as long again (``benches/dco_sweep.py``).
- The detector bench at ss stopped when no window could be formed. It now prints the sign check
  from its whole-period run and leaves the window's figures out, so pd_sign gives its figure and the
  window rows fail as not measured.

Crossed corners
---------------

``make crossings`` runs the block benches at four corners that CI does not: ss at -40 °C, ff at
125 °C and 0.665 V, ff with the passives of ss (cap_scale and res_scale 1.2) and ss with those of
ff (0.8). ``res_scale`` reaches only the DCO and restart benches, whose decks have resistors. The
run recorded here is ``make crossings`` at c834319 (the same tree as the wire run), 125 CPU minutes
(``build/crossings/costs.txt``), schematic throughout.

.. include:: crossings_table.rst

What the crossings show:

- Every block works at every crossing, save the post-divider bench at ff with cap_scale 1.2, which
  stopped on the device model's NaN ("timestep too small") 0.21 ns into its run at its 3 ps step;
  the block itself was not shown to fail, and the bench has not been run there at a shorter step.
- The misses are the ones that CI shows at ss or ff: the wrap down loses or narrows a pulse in the
  delay-step bench at each crossing (pending item strobe_matched), and the divider-driven detector
  loses quarter turns at 24 % for N = 10 and 14 at each (row rfd_divider_errors).
- With the passives of ff at ss the detector's window centre sits at 2.04 ps, 0.04 ps past the
  architecture's 2 ps aim, against 0.81 ps at ss with its own passives.
- The DCO's range holds at every crossing: at ss with the passives of ff its top frequency is
  9.36 GHz at 125 °C, and at ff with those of ss its lowest is 2.46 GHz at -40 °C.

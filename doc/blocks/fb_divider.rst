Feedback divider and rotational frequency detector
==================================================

Feedback divider
----------------

The divider takes dco_fb from the DCO's isolation buffer and gives two quadrature clocks, fb_i and fb_q, at the reference frequency. A TSPC divide-by-two (clk2) clocks a Johnson counter of modulus N/2. The counter uses three stages for N = 10 and 12 and four stages for N = 14 and 16, and an odd modulus skips the all-ones state through a second feedback tap. fb_i is the first counter stage (q1) retimed on the next rising edge of dco_fb. Both outputs are high for exactly N/2 DCO periods at every N, so the four quadrants that the detector sees are a quarter turn each.

At odd N/2 a counter stage is high for (N/2 + 1)/2 clk2 states, which is N/2 + 1 DCO periods (6 of 10 and 8 of 14), one too many. We therefore delay the rising edge by one DCO period and leave the falling edge alone. A flop on the falling edge of clk2 (xlatei) makes q1h, a copy of q1 one DCO period later, and the fb_i flop takes q1 and (q1h or nsel0). At odd N/2 (nsel0 low) its input rises with q1h and falls with q1, so it is high for N/2 periods. At even N/2 nsel0 holds the second term high and the flop passes q1 as before. The AND-OR gate sits in the first stage of the flop itself (fbd_tspc_and), so the I path gains no gate delay.

fb_q starts from the second counter stage (q2), which follows the first by one clk2 state (two DCO periods). Two more flops add the rest of the quarter period. The first one (xret), on the rising edge of dco_fb, takes either q2 or q2h, a copy of q2 retimed on the falling edge of clk2 (nsel1). The last one (xq) is clocked on the rising or the falling edge of dco_fb (nsel0). The falling edge gives the half DCO period that N = 10 and 14 need. xret is a second fbd_tspc_and, and its late input is the signal one DCO period after its source: q2h behind q2 at N = 10, q3 behind q2h at N = 14. No new flop is needed for Q, since both late signals already exist. The fb_i flop is clocked through a copy of the fb_q clock multiplexer with its select tied high, so the two output flops see matched clocks.

=====  =====  ========  ==========  =================  ===============  ===============  ===========
N      nsel   Counter   Q source    Late copies        Last flop clock  Q after I        I, Q high
                                    (I, Q)                              (T_dco)          (T_dco)
=====  =====  ========  ==========  =================  ===============  ===============  ===========
10     0      3 stages  q2          q1h, q2h           falling dco_fb   2.5              5
12     1      3 stages  q2          none               rising dco_fb    3                6
14     2      4 stages  q2h         q1h, q3            falling dco_fb   3.5              7
16     3      4 stages  q2h         none               rising dco_fb    4                8
=====  =====  ========  ==========  =================  ===============  ===============  ===========

Every flop is a TSPC flop. The plain one (fbd_tspc) has nine devices and an output inverter. fbd_tspc_and replaces the input inverter with an AND-OR gate, q = d and (late or even), in which late sits next to the stage's output (a) because it is the input that arrives last. The branch of late and even in the pull-up never times an edge, because late always falls after d, but it keeps the first stage static while d leads late. The clk2b inverter has 4 fins because it clocks two flops (xlatei and xhalf).

The longest paths keep their depth. A flop on clk2 or clk2b, one multiplexer and the input stage of the next flop fit inside one DCO period, and the path from the falling edge of clk2 through q1h to the fb_i flop carries no multiplexer at all. The only half-period path is still the last fb_q flop, which is fed by a flop on dco_fb, so it carries a single clock-to-output delay. The ladder bench counts at 1.5 times the DCO's highest frequency at tt, ss and ff and at both temperature ends (table below).

rst is synchronous. It forces the counter's feedback low, and the zeros shift through the counter within four clk2 cycles, so dco_fb must run for at least eight DCO periods while rst is high. Note that an even modulus has parasitic Johnson cycles (010 and 101 with three stages, for example), so rst must be asserted after power-up and after every change of nsel.

=========  =========  ==================================================
Port       Direction  Description
=========  =========  ==================================================
dco_fb     in         DCO clock from the isolation buffer, N x 400 MHz
nsel1      in         N/2 - 5, high bit (static)
nsel0      in         N/2 - 5, low bit (static)
rst        in         active high, synchronous to clk2
fb_i       out        divided clock, 400 MHz when locked
fb_q       out        fb_i delayed by N/4 DCO periods
vdd, vss   supply
=========  =========  ==================================================

The level is spice/fb_divider.sp, built from the leaves fbd_clkbuf (4 devices), fbd_div2 (13), fbd_tspc (11, seven instances), fbd_tspc_and (15, two instances), fbd_mux (6, six instances) and fbd_fbgate (8). The divider holds 168 transistors.

Rotational frequency detector
-----------------------------

The detector has four static master-slave flops on the rising edge of ref_clk. Two sample fb_i and fb_q (i1, q1), and two keep the previous sample (i0, q0). A quarter turn changes exactly one of the two bits, so the parity p = i0 xor q0 xor i1 xor q1 is high for a quarter turn and low for no change or a jump of two quadrants. The direction is x = i0 xor q1. Then up = p and x, and dn = p and not x. When the divided clock is faster than the reference, the sampled state steps 10, 11, 01, 00, and each step gives dn. For example, the step from 10 to 11 has p = 1 and x = 1 xor 1 = 0, so it gives dn. up and dn are levels that hold for one reference cycle after the sampling edge, and the frequency filter applies the hysteresis.

The flops are static because a TSPC node would have to hold for 1.25 ns at 400 MHz, which is too long for leaky low-threshold devices at 125 °C. The XOR gates are 8-transistor static gates from complementary inputs, and the flops' slave nodes serve as the complements. The detector is one leaf (rfd) of 114 transistors.

=========  =========  ==================================================
Port       Direction  Description
=========  =========  ==================================================
ref_clk    in         400 MHz reference
fb_i       in         divided clock, in phase
fb_q       in         divided clock, a quarter period later
up         out        quarter turn with the DCO too slow
dn         out        quarter turn with the DCO too fast
vdd, vss   supply
=========  =========  ==================================================

Testbenches
-----------

The divider bench (benches/divider.py) runs one deck for each N with dco_fb at N x 400 MHz, driven from a 20 ps pulse behind 50 ohm through a 4-fin inverter that stands for the isolation buffer. An rfd with its reference running loads fb_i and fb_q. rst is held for nine DCO periods, and the edges are measured from its end over four divided periods. The delays are taken from the last rising edge of dco_fb before each output edge. The high time of fb_i and fb_q runs from each rising edge to the next falling edge at half the supply, in DCO periods (corvale/rotation.py). The bench prints its mean for each N (high_i_n10 and so on), the worst deviation from N/2 over every pulse of I and Q (high_deviation_periods) and the number of pulses off by more than half a period (high_errors). The step ceiling is 3 ps, and 2 ps at ff.

The ladder bench (``benches/divider.py ladder``, bench divider_ladder) gives the count margin at both ends of the temperature range. It first runs the transistor DCO with every capacitor out for its highest frequency at the same corner and temperature, then runs N = 10 and 16 only, since these two set both select lines low and both high and so cover every path. Each deck holds N x 400 MHz through the reset and two divided periods, the ladder's first rung, and then three rungs at 0.9, 1.0 and 1.5 times the DCO's highest frequency, three divided periods each. A rung counts when every divided period whose two I edges fall inside it, from 300 ps after its start, spans N clock periods; the figure is the highest rung below which every rung counts, over the DCO's highest frequency. The periods and quadrature run once at each corner and the ladder at each corner's two temperature ends, so neither bench runs the other's decks: the two took 0.92 and 0.87 CPU minutes at tt (``signoff sim``), where the single bench had taken 1.6 at each of nine runs.

The detector bench (benches/rfd.sp) runs two detectors against one 400 MHz reference, with divided clocks 5 % fast (420 MHz) and 5 % slow (380 MHz) from pulse sources behind inverters. It reads up and dn in the middle of each of 34 reference cycles, after the first two edges, which is where the logic would sample them. About 6.8 quarter turns are expected in each case.

The divider-driven detector bench (benches/rfd_divider.py) puts the transistor divider in front of the detector. An ideal pulse with 20 ps edges stands for the DCO's ring node and drives a copy of the DCO's isolation buffer stage (12 and 32 fins), so dco_fb has its real edge and load. The reference comes from 50 ohm through ref_buffer. ref_clk also drives a 3-fin inverter for the logic, ref_pd drives the phase detector's and the restart's 2-fin inputs, and up and dn each see 0.5 fF for the logic. Each N runs with the DCO 1 % fast, 1 % slow, 24 % fast and 24 % slow, which is 16 decks a corner.

A 1 % error moves each sample by only 0.01 turn (25 ps) a cycle, so a quarter turn comes every 25 reference cycles (62.5 ns), and a run of a few cycles would mostly see none. We therefore place the reference. A short probe for each N finds fb_i's first rising edge after the reset, and the reference then starts so that one chosen I or Q edge falls midway between reference edges 3 and 4. Over the eight 1 % cases each of the four edges is crossed once in each direction, and each case expects exactly one pulse. At 24 % the sample moves 0.24 turn a cycle. We avoid 25 % exactly, because every fourth sample would then land on the same phase and the result would hang on where that is. The 24 % cases put one sample 15 ps outside the quadrant where fb_i and fb_q are both low, facing into it, so the next sample lands close to that quadrant's far edge. A high time of N/2 + 1 periods shortens the quadrant to 0.15 turn at N = 10 and 0.18 turn at N = 14, and a 0.24-turn step then jumps it, which the detector reads as no change. The bench runs at a 4 ps step ceiling, and 2 ps at ff and in the cold.

Reference edge 0 fills the detector, edges 1 to 6 are the samples, and up and dn are read half a cycle after edges 2 to 6. The expected count is the number of I and Q edges that the samples passed, taken from the waveforms (corvale/rotation.py) between the first and last samples that lie at least 15 ps from every I and Q edge. A pulse against the error's sign, or both outputs high, is a direction error. A shortfall against the expected count is a missing pulse and a surplus is an extra one. The row rfd_divider_direction holds the direction errors at 0, and rfd_divider_errors holds all three together at 0.

Results, schematic. Every figure below except the rfd rows comes from ``signoff sim`` of the named bench at one corner, with the cells of commit db3c5ce (the bench code of that commit to e073b35, which differ only in the step ceilings given above). The rfd rows come from the clean-clone CI at commit 2758e0d, since neither the detector nor its bench has changed.

==========================  ========  ========  ========  ==========================================
Figure                      tt        ss        ff        Run
==========================  ========  ========  ========  ==========================================
quadrature_error_ui         0.0253    0.0283    0.0221    divider, worst at N = 14 (3.475, 3.472 and 3.478 periods)
period_errors               0         0         0         divider, every N
high_deviation_periods      0.033     0.049     0.023     divider, worst of I and Q over every N
high_errors                 0         0         0         divider
delay_i_ps (N = 16)         24.2      33.5      18.6      divider
delay_q_ps (N = 16)         23.9      33.2      18.4      divider
count_margin                1.5       1.5       1.5       divider_ladder, at -40 and at 125 °C
up_fast, dn_fast            0, 7      0, 7      0, 7      rfd
up_slow, dn_slow            7, 0      7, 0      7, 0      rfd
direction_errors            0         0         0         rfd
pulses at 1 %, right        8 of 8    8 of 8    8 of 8    rfd_divider, right of expected
pulses at 24 %, right       32 of 32  32 of 32  32 of 32  rfd_divider, right of expected
direction_errors            0         0         0         rfd_divider
errors                      0         0         0         rfd_divider
==========================  ========  ========  ========  ==========================================

The mean high time at tt, in DCO periods, from the same divider run:

=====  ======  ======
N      fb_i    fb_q
=====  ======  ======
10     5.026   5.024
12     6.010   6.031
14     7.014   7.033
16     8.013   8.016
=====  ======  ======

The few hundredths over N/2 come from the falling edges lagging their clock edge more than the rising edges do (29.3 against 22.7 ps for fb_i at N = 10). At N = 14 fb_i rises 25.1 ps after its rising dco_fb edge and fb_q 20.1 ps after its falling one, which makes the quadrature error. At odd N/2 fb_q's last flop is clocked from ckb, one inverter ahead of the ck that clocks the fb_i flop. Before the half-duty change the same bench gave 0.0133 UI at tt and 0.0147 at ff (commit 0b86ba9, run here for comparison).

The runs took, as each bench printed them: the divider bench 1.06, 1.09 and 1.47 CPU minutes at tt, ss and ff, with two decks at once, the ladder bench 1.0 to 1.2 a temperature at each corner, and the divider-driven bench 7.5 at tt, 7.8 at ss and 12.6 at ff. The 4 ps step at tt and ss and the divider bench's 2 ps step at ff add a quarter and a half to the time points of the steps they replace, and the 25 more transistors add about a tenth to the divider-driven decks.

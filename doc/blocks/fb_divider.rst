Feedback divider and rotational frequency detector
==================================================

Feedback divider
----------------

The divider takes dco_fb from the DCO's isolation buffer and gives two quadrature clocks, fb_i and fb_q, at the reference frequency. A TSPC divide-by-two (clk2) clocks a Johnson counter of modulus N/2. The counter uses three stages for N = 10 and 12 and four stages for N = 14 and 16, and an odd modulus skips the all-ones state through a second feedback tap. fb_i is the first counter stage retimed on the next rising edge of dco_fb, so it is high for N/2 DCO periods at even N/2 and for N/2 + 1 at odd N/2 (6 of 10 and 8 of 14).

fb_q starts from the second counter stage, which follows the first by one clk2 state (two DCO periods). Two more flops add the rest of the quarter period. The first one, on the rising edge of dco_fb, takes either the second stage or a copy of it retimed on the falling edge of clk2 (nsel1). The last one is clocked on the rising or the falling edge of dco_fb (nsel0). The falling edge gives the half DCO period that N = 10 and 14 need, so every N is exact on paper. The fb_i flop is clocked through a copy of the fb_q clock multiplexer with its select tied high, so the two output flops see matched clocks.

=====  =====  ===========  ===================  ====================  ===============
N      nsel   Counter      Q source             Last flop clock       Q after I (T_dco)
=====  =====  ===========  ===================  ====================  ===============
10     0      3 stages     second stage         falling dco_fb        2.5
12     1      3 stages     second stage         rising dco_fb         3
14     2      4 stages     falling-clk2 copy    falling dco_fb        3.5
16     3      4 stages     falling-clk2 copy    rising dco_fb         4
=====  =====  ===========  ===================  ====================  ===============

Every flop is an 11-transistor TSPC flop (nine devices and an output inverter). The longest path is a TSPC clock-to-output plus one multiplexer inside one DCO period, and the only half-period path is the last fb_q flop, which is fed by a flop on dco_fb, so it carries a single clock-to-output delay.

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

The level is spice/fb_divider.sp, built from the leaves fbd_clkbuf (4 devices), fbd_div2 (13), fbd_tspc (11, eight instances), fbd_mux (6, five instances) and fbd_fbgate (8). The divider holds 143 transistors.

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

The divider bench (benches/divider.py) runs one deck for each N with dco_fb at N x 400 MHz, driven from a 20 ps pulse behind 50 ohm through a 4-fin inverter that stands for the isolation buffer. An rfd with its reference running loads fb_i and fb_q. rst is held for 3 ns, and the edges are measured from 6 ns over four divided periods. The delays are taken from the last rising edge of dco_fb before each output edge.

The ladder bench (``benches/divider.py ladder``, bench divider_ladder) gives the count margin at both ends of the temperature range. It first runs the transistor DCO with every capacitor out for its highest frequency at the same corner and temperature, then runs N = 10 and 16 only, since these two set both select lines low and both high and so cover every path. Each deck holds N x 400 MHz through the reset and two divided periods, the ladder's first rung, and then three rungs at 0.9, 1.0 and 1.5 times the DCO's highest frequency, three divided periods each. A rung counts when every divided period whose two I edges fall inside it, from 300 ps after its start, spans N clock periods; the figure is the highest rung below which every rung counts, over the DCO's highest frequency. The periods and quadrature run once at each corner and the ladder at each corner's two temperature ends, so neither bench runs the other's decks: the two took 0.92 and 0.87 CPU minutes at tt (``signoff sim``), where the single bench had taken 1.6 at each of nine runs.

The detector bench (benches/rfd.sp) runs two detectors against one 400 MHz reference, with divided clocks 5 % fast (420 MHz) and 5 % slow (380 MHz) from pulse sources behind inverters. It reads up and dn in the middle of each of 34 reference cycles, after the first two edges, which is where the logic would sample them. About 6.8 quarter turns are expected in each case.

The divider-driven detector bench (benches/rfd_divider.py) puts the transistor divider in front of the detector. An ideal pulse with 20 ps edges stands for the DCO's ring node and drives a copy of the DCO's isolation buffer stage (12 and 32 fins), so dco_fb has its real edge and load. The reference comes from 50 ohm through ref_buffer. ref_clk also drives a 3-fin inverter for the logic, ref_pd drives the phase detector's and the restart's 2-fin inputs, and up and dn each see 0.5 fF for the logic. Each N runs with the DCO 1 % fast, 1 % slow, 24 % fast and 24 % slow, which is 16 decks a corner.

A 1 % error moves each sample by only 0.01 turn (25 ps) a cycle, so a quarter turn comes every 25 reference cycles (62.5 ns), and a run of a few cycles would mostly see none. We therefore place the reference. A short probe of each case finds fb_i's first rising edge after the reset, and the reference then starts so that one chosen I or Q edge falls midway between reference edges 3 and 4. Over the eight 1 % cases each of the four edges is crossed once in each direction, and each case expects exactly one pulse. At 24 % the sample moves 0.24 turn a cycle. We avoid 25 % exactly, because every fourth sample would then land on the same phase and the result would hang on where that is. The 24 % cases put one sample 15 ps outside the quadrant where fb_i and fb_q are both low, facing into it, since that quadrant is the narrow one at odd N/2.

Reference edge 0 fills the detector, edges 1 to 6 are the samples, and up and dn are read half a cycle after edges 2 to 6. The expected count is the number of I and Q edges that the samples passed, taken from the waveforms (corvale/rotation.py) between the first and last samples that lie at least 15 ps from every I and Q edge. A pulse against the error's sign, or both outputs high, is a direction error. A shortfall against the expected count is a missing pulse and a surplus is an extra one. The row rfd_divider_direction holds the direction errors at 0, and rfd_divider_errors holds all three together at 0.

Results, schematic (``signoff sim`` of each bench at each corner):

==========================  ======  ======  ======  ==========================================
Figure                      tt      ss      ff      Run
==========================  ======  ======  ======  ==========================================
quadrature_error_ui         0.023                   divider (worst at N = 14, 3.477 periods)
period_errors               0                       divider, every N
delay_i_ps (N = 16)         22.9                    divider
delay_q_ps (N = 16)         22.7                    divider
up_fast, dn_fast            0, 7    0, 7    0, 7    rfd
up_slow, dn_slow            7, 0    7, 0    7, 0    rfd
direction_errors            0       0       0       rfd
pulses at 1 %, right        8 of 8  8 of 8  8 of 8  rfd_divider, expected and right
pulses at 24 %, right       24/32   24/32   24/32   rfd_divider, right of expected
direction_errors            0       0       0       rfd_divider
errors                      8       8       8       rfd_divider
==========================  ======  ======  ======  ==========================================

Every missing pulse is at N = 10 or 14 and 24 %, two in each of those four cases. There fb_i and fb_q are high for 6 of 10 and 8 of 14 DCO periods, so the quadrant where both are low spans only 0.15 turn at N = 10 and 0.18 turn at N = 14. A step of 0.24 turn jumps over it, and the detector sees two quadrants in one cycle, which it reads as no change. N = 12 and 16 have four quarter-turn quadrants and lose nothing. With the present divider the detector therefore counts every quarter turn only up to 15 % error at N = 10 and 18 % at N = 14, although it never gave a pulse of the wrong direction. Whether the loop ever meets an error above 15 % depends on where the band search hands over, which this bench does not cover. The row rfd_divider_errors stays open until fb_i and fb_q run at half duty for odd N/2 (falling one DCO period earlier).

The run costs are those of the clean-clone CI at commit 2758e0d, as each bench printed them. The divider bench took 1.6 to 1.9 CPU minutes a run at each corner and temperature, with two decks at once, the detector bench 1.2, and the divider-driven bench 6.8 at tt, 6.7 at ss and 11.5 at ff, where it needs a 2 ps step ceiling (design notes). The divider bench figures in the table above are from tt only and come from an earlier run.

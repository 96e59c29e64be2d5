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

The detector bench (benches/rfd.sp) runs two detectors against one 400 MHz reference, with divided clocks 5 % fast (420 MHz) and 5 % slow (380 MHz) from pulse sources behind inverters. It reads up and dn in the middle of each of 34 reference cycles, after the first two edges, which is where the logic would sample them. About 6.8 quarter turns are expected in each case.

Results at tt, schematic (signoff sim, 0.7 V, 25 °C):

==========================  ======  ==========================================
Figure                      Value   Run
==========================  ======  ==========================================
quadrature_error_ui         0.023   divider (worst at N = 14, 3.477 periods)
period_errors               0       divider, every N
delay_i_ps (N = 16)         22.9    divider
delay_q_ps (N = 16)         22.7    divider
up_fast, dn_fast            0, 7    rfd
up_slow, dn_slow            7, 0    rfd
direction_errors            0       rfd
==========================  ======  ==========================================

The divider bench takes about 3 minutes with two runs at once, and the detector bench about 3.5 minutes. The ss and ff corners were not run.

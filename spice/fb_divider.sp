* Feedback divider: TSPC divide-by-two, Johnson counter of modulus N/2, I and Q retimed on dco_fb

.subckt fb_divider dco_fb nsel1 nsel0 rst fb_i fb_q vdd vss

* dco_fb buffer, both phases
xbuf dco_fb ckb ck vdd vss fbd_clkbuf
xdiv ck clk2 clk2b vdd vss fbd_div2

* Johnson counter, three stages for N = 10 and 12, four for 14 and 16.
* An odd modulus (nsel0 low) skips the all-ones state through the second tap.
xtap q3 q4 nsel1 tap vdd vss fbd_mux
xtap2 q2 q3 nsel1 tap2 vdd vss fbd_mux
xgate tap tap2 nsel0 rst d1 vdd vss fbd_fbgate
xj1 d1 clk2 q1 vdd vss fbd_tspc
xj2 q1 clk2 q2 vdd vss fbd_tspc
xj3 q2 clk2 q3 vdd vss fbd_tspc
xj4 q3 clk2 q4 vdd vss fbd_tspc

* I, one DCO period after the count.
* At odd N/2 (nsel0 low) the rise waits for q1h, a copy of q1 one DCO period later, so I is high
* for N/2 periods rather than N/2 + 1.
xlatei q1 clk2b q1h vdd vss fbd_tspc
xcki ckb ck vdd cki vdd vss fbd_mux
xi q1 q1h nsel0 cki fb_i vdd vss fbd_tspc_and

* Q, one clk2 state after I plus 1/2, 1, 3/2 or 2 DCO periods.
* The half-cycle step comes from clocking the last flop on the falling edge of dco_fb.
* At odd N/2 its rise waits one DCO period in the same way, for q2h at N = 10 and q3 at N = 14.
xhalf q2 clk2b q2h vdd vss fbd_tspc
xsrc q2 q2h nsel1 qsrc vdd vss fbd_mux
xlateq q2h q3 nsel1 qlate vdd vss fbd_mux
xret qsrc qlate nsel0 ck qret vdd vss fbd_tspc_and
xckq ckb ck nsel0 ckq vdd vss fbd_mux
xq qret ckq fb_q vdd vss fbd_tspc

.ends

rotational frequency detector bench, divided clock 5 % fast and 5 % slow

* parameters
.param cwire=0.15f
.param tref=2.5n
.param tfast={tref/1.05}
.param tslow={tref/0.95}

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
cdec vdd 0 50p

* reference from 50 ohm, one reference buffer for each detector as in the product
vref ref_src 0 pulse(0 {vdd} 0.1n 20p 20p {tref/2-20p} {tref})
rref ref_src ref_in 50
xrbf ref_in ref_clk_fast ref_pd_fast vdd 0 ref_buffer
xrbs ref_in ref_clk_slow ref_pd_slow vdd 0 ref_buffer

* the buffers' other loads: the logic's clock root (0.55 fF at tt) on ref_clk, and on ref_pd the
* phase detector's and the restart's 2-fin inputs, 8 gate fins at 0.058 fF
cclkf ref_clk_fast 0 {0.55f+cwire*cap_scale}
cclks ref_clk_slow 0 {0.55f+cwire*cap_scale}
cpdf ref_pd_fast 0 {0.464f+2*cwire*cap_scale}
cpds ref_pd_slow 0 {0.464f+2*cwire*cap_scale}

* divided clocks, each behind 50 ohm and the 2-fin output inverter of a TSPC flop, so the pulses
* are written inverted
vfi fi_src 0 pulse({vdd} 0 0.5n 20p 20p {tfast/2-20p} {tfast})
rfi fi_src fi_drv 50
Nfip fb_i_fast fi_drv vdd vdd pmos_lvt l=20n nfin=2
Nfin fb_i_fast fi_drv 0 0 nmos_lvt l=20n nfin=2
vfq fq_src 0 pulse({vdd} 0 {0.5n+tfast/4} 20p 20p {tfast/2-20p} {tfast})
rfq fq_src fq_drv 50
Nfqp fb_q_fast fq_drv vdd vdd pmos_lvt l=20n nfin=2
Nfqn fb_q_fast fq_drv 0 0 nmos_lvt l=20n nfin=2

vsi si_src 0 pulse({vdd} 0 0.5n 20p 20p {tslow/2-20p} {tslow})
rsi si_src si_drv 50
Nsip fb_i_slow si_drv vdd vdd pmos_lvt l=20n nfin=2
Nsin fb_i_slow si_drv 0 0 nmos_lvt l=20n nfin=2
vsq sq_src 0 pulse({vdd} 0 {0.5n+tslow/4} 20p 20p {tslow/2-20p} {tslow})
rsq sq_src sq_drv 50
Nsqp fb_q_slow sq_drv vdd vdd pmos_lvt l=20n nfin=2
Nsqn fb_q_slow sq_drv 0 0 nmos_lvt l=20n nfin=2

* DUT
xfast ref_clk_fast fb_i_fast fb_q_fast up_fast dn_fast vdd 0 rfd
xslow ref_clk_slow fb_i_slow fb_q_slow up_slow dn_slow vdd 0 rfd

* load, the D pin of a logic flop (0.59 fF at tt)
cupf up_fast 0 0.59f
cdnf dn_fast 0 0.59f
cups up_slow 0 0.59f
cdns dn_slow 0 0.59f

* A 3 ps ceiling: at 5 ps a Newton attempt returned NaN at tt (10.4 ns), 4 ps ran at tt and ff.
.options klu
.tran 1.25n 91n 0 3p uic

* measures
* up and dn are read in the middle of each reference cycle, as the logic would at the next
* rising edge. The first two edges are skipped because the previous-sample flops start empty.
.control
* run cost: the post script prints the estimate from this plan and the CPU from the last line
echo "run cost plan: 30334 time points"
run
rusage tranpoints
let end_time = time[length(time) - 1]
set reached = "$&end_time"
linearize v(vdd) v(up_fast) v(dn_fast) v(up_slow) v(dn_slow)
let threshold = mean(v(vdd)) / 2
let last = length(time) - 1
let counts = vector(4) * 0
let cycle = 2
while cycle < 36
  let index = 2 * cycle + 1
  if index > last
    break
  end
  if v(up_fast)[index] > threshold
    let counts[0] = counts[0] + 1
  end
  if v(dn_fast)[index] > threshold
    let counts[1] = counts[1] + 1
  end
  if v(up_slow)[index] > threshold
    let counts[2] = counts[2] + 1
  end
  if v(dn_slow)[index] > threshold
    let counts[3] = counts[3] + 1
  end
  let cycle = cycle + 1
end
if cycle = 36 and $reached > 90.99e-9
  let up_fast = counts[0]
  let dn_fast = counts[1]
  let up_slow = counts[2]
  let dn_slow = counts[3]
  let direction_errors = up_fast + dn_slow
  echo "up_fast = $&up_fast"
  echo "dn_fast = $&dn_fast"
  echo "up_slow = $&up_slow"
  echo "dn_slow = $&dn_slow"
  echo "direction_errors = $&direction_errors"
else
  echo "rfd bench: the run ended at cycle $&cycle, $reached s, no figures"
end
shell python3 $ROOT/benches/run_cost.py cpu
.endc
.end

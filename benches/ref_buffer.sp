ref_buffer testbench: 400 MHz reference from 50 ohm with 20 ps edges

.param cwire=0.15f
.param period=2.5n

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
cdec vdd 0 50p

* reference source
vsrc src 0 pulse(0 {vdd} 200p 20p 20p {period/2-20p} {period})
rsrc src ref_in 50

* device under test
xdut ref_in ref_clk ref_pd vdd 0 ref_buffer

* detector input: one flop data input and one delay element input, as on fb_pd
.subckt pd_input in vdd vss
Nflop_p flop_x in vdd vdd pmos_lvt l=20n nfin=2
Nflop_n flop_x in vss vss nmos_lvt l=20n nfin=2
Nelem_p elem_x in vdd vdd pmos_lvt l=20n nfin=2
Nelem_n elem_x in vss vss nmos_lvt l=20n nfin=2
cflop flop_x vss {cwire*cap_scale}
celem elem_x vss {cwire*cap_scale}
cwire in vss {cwire*cap_scale}
.ends
xpd ref_pd vdd 0 pd_input

* ref_clk: the detector's 4-fin clock inverter, whose output carries the detector's second clock
* inverter and latch clocks (32 gate fins at 0.058 fF), and the logic's clock root (0.55 fF at tt)
.subckt clock_input in vdd vss
Nclk_p ckb in vdd vdd pmos_lvt l=20n nfin=4
Nclk_n ckb in vss vss nmos_lvt l=20n nfin=4
cckb ckb vss {1.856f+cwire*cap_scale}
croot in vss {0.55f+2*cwire*cap_scale}
.ends
xclk ref_clk vdd 0 clock_input

.options klu
.tran 1p 6n

.control
* run cost: the post script prints the estimate from this plan and the CPU from the last line
echo "run cost plan: 6000 time points"
run
rusage tranpoints
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* second reference cycle, after the start-up edge
let start = 2.5e-9
let in_rise = -1
let pd_rise = -1
let clk_rise = -1
let in_fall = -1
let pd_fall = -1
let clk_fall = -1
meas tran in_rise when v(ref_in)=$&half rise=1 td=$&start
meas tran pd_rise when v(ref_pd)=$&half rise=1 td=$&in_rise
meas tran clk_rise when v(ref_clk)=$&half rise=1 td=$&in_rise
meas tran in_fall when v(ref_in)=$&half fall=1 td=$&in_rise
meas tran pd_fall when v(ref_pd)=$&half fall=1 td=$&in_fall
meas tran clk_fall when v(ref_clk)=$&half fall=1 td=$&in_fall

let pd_lo = -1
let pd_hi = -1
let clk_lo = -1
let clk_hi = -1
let pdf_hi = -1
let pdf_lo = -1
let clkf_hi = -1
let clkf_lo = -1
meas tran pd_lo when v(ref_pd)=$&low rise=1 td=$&in_rise
meas tran pd_hi when v(ref_pd)=$&high rise=1 td=$&in_rise
meas tran clk_lo when v(ref_clk)=$&low rise=1 td=$&in_rise
meas tran clk_hi when v(ref_clk)=$&high rise=1 td=$&in_rise
meas tran pdf_hi when v(ref_pd)=$&high fall=1 td=$&in_fall
meas tran pdf_lo when v(ref_pd)=$&low fall=1 td=$&in_fall
meas tran clkf_hi when v(ref_clk)=$&high fall=1 td=$&in_fall
meas tran clkf_lo when v(ref_clk)=$&low fall=1 td=$&in_fall

if in_rise < 0 or pd_rise < 0 or clk_rise < 0 or in_fall < 0 or pd_fall < 0 or clk_fall < 0
  echo "ref_buffer: edge missing"
  quit 1
end
if pd_lo < 0 or pd_hi < 0 or clk_lo < 0 or clk_hi < 0 or pdf_hi < 0 or pdf_lo < 0 or clkf_hi < 0 or clkf_lo < 0
  echo "ref_buffer: edge missing"
  quit 1
end

let delay_pd_ps = (pd_rise - in_rise)/1e-12
let delay_pd_fall_ps = (pd_fall - in_fall)/1e-12
let delay_clk_ps = (clk_rise - in_rise)/1e-12
let delay_clk_fall_ps = (clk_fall - in_fall)/1e-12
let pd_rise_ps = (pd_hi - pd_lo)/1e-12
let pd_fall_ps = (pdf_lo - pdf_hi)/1e-12
let clk_rise_ps = (clk_hi - clk_lo)/1e-12
let clk_fall_ps = (clkf_lo - clkf_hi)/1e-12
echo "delay_pd_ps = $&delay_pd_ps"
echo "delay_pd_fall_ps = $&delay_pd_fall_ps"
echo "delay_clk_ps = $&delay_clk_ps"
echo "delay_clk_fall_ps = $&delay_clk_fall_ps"
echo "pd_rise_ps = $&pd_rise_ps"
echo "pd_fall_ps = $&pd_fall_ps"
echo "clk_rise_ps = $&clk_rise_ps"
echo "clk_fall_ps = $&clk_fall_ps"
shell python3 $ROOT/benches/run_cost.py cpu
.endc

.end

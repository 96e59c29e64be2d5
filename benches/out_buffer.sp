out_buffer testbench: 20 fF tile load at 6.4 GHz

.param cwire=0.15f
.param period=156.25p

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
cdec vdd 0 50p

* source, then the post-divider's q_b inverter and output NOR with the gate open (gate_b low)
vsrc src 0 pulse(0 {vdd} 50p 20p 20p {period/2-20p} {period})
rsrc src drive_in 50
Nqb_p q_b drive_in vdd vdd pmos_lvt l=20n nfin=4
Nqb_n q_b drive_in 0 0 nmos_lvt l=20n nfin=4
Ndrive_p nor_p 0 vdd vdd pmos_lvt l=20n nfin=8
Ndrive_pp clk_pre q_b nor_p vdd pmos_lvt l=20n nfin=8
Ndrive_n clk_pre q_b 0 0 nmos_lvt l=20n nfin=4
Ndrive_nn clk_pre 0 0 0 nmos_lvt l=20n nfin=4
cqb q_b 0 {cwire*cap_scale}
cnor nor_p 0 {cwire*cap_scale}
cpre clk_pre 0 {cwire*cap_scale}

* device under test
xdut clk_pre clk_out vdd 0 out_buffer

* tile load
cload clk_out 0 {20f*cap_scale}

.options klu
.tran 1p 2n

.control
* run cost: the post script prints the estimate from this plan and the CPU from the last line
echo "run cost plan: 2000 time points"
run
rusage tranpoints
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* edges after 1 ns, averaged over four cycles
let delay_sum = 0
let slew_sum = 0
let fall_sum = 0
let k = 0
while k < 4
  let start = 1e-9 + k*156.25e-12
  let t_in = -1
  let t_out = -1
  let t_low = -1
  let t_high = -1
  let f_high = -1
  let f_low = -1
  meas tran t_in when v(clk_pre)=$&half rise=1 td=$&start
  meas tran t_out when v(clk_out)=$&half rise=1 td=$&t_in
  meas tran t_low when v(clk_out)=$&low rise=1 td=$&t_in
  meas tran t_high when v(clk_out)=$&high rise=1 td=$&t_low
  meas tran f_high when v(clk_out)=$&high fall=1 td=$&t_high
  meas tran f_low when v(clk_out)=$&low fall=1 td=$&f_high
  if t_in < 0 or t_out < 0 or t_low < 0 or t_high < 0 or f_high < 0 or f_low < 0
    echo "out_buffer: edge missing in cycle $&k"
    quit 1
  end
  let delay_sum = delay_sum + t_out - t_in
  let slew_sum = slew_sum + t_high - t_low
  let fall_sum = fall_sum + f_low - f_high
  let k = k + 1
end

let delay_ps = delay_sum/4/1e-12
let slew_ps = slew_sum/4/1e-12
let fall_slew_ps = fall_sum/4/1e-12
echo "delay_ps = $&delay_ps"
echo "slew_ps = $&slew_ps"
echo "fall_slew_ps = $&fall_slew_ps"
shell python3 $ROOT/benches/run_cost.py cpu
.endc

.end

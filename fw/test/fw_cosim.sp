* Firmware master and register-file fake in d_cosim

* Run with ngspice -b from a folder holding fw_cosim.so. The scenario prints its own
* lines, and the deck reads fw_done, fw_step and fw_failures back at the end. The master
* waits 1 us between steps, so the run lasts 8 us.

.param vdd=0.7

* sources
vclk clk_a 0 pulse(0 {vdd} 1.25n 20p 20p 1.23n 2.5n)
vrst rst_a 0 pwl(0 0 10.1n 0 10.12n {vdd})

abridge_in [clk_a rst_a] [clk_ref rst_n] adc_in
.model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* firmware master and fake
afw [clk_ref rst_n]
+ [done rate step3 step2 step1 step0 fail7 fail6 fail5 fail4 fail3 fail2 fail1 fail0] fw_model
.model fw_model d_cosim simulation="./fw_cosim.so" delay=15p

* readback
abridge_out [done rate step3 step2 step1 step0 fail7 fail6 fail5 fail4 fail3 fail2 fail1 fail0]
+ [done_v rate_v step3_v step2_v step1_v step0_v fail7_v fail6_v fail5_v fail4_v fail3_v fail2_v
+ fail1_v fail0_v] dac_out
.model dac_out dac_bridge out_low=0 out_high={vdd} t_rise=15p t_fall=15p

.control
set num_threads=1
tran 50p 8000n
let step_code = (8*v(step3_v) + 4*v(step2_v) + 2*v(step1_v) + v(step0_v))/0.7
let failures = (128*v(fail7_v) + 64*v(fail6_v) + 32*v(fail5_v) + 16*v(fail4_v) + 8*v(fail3_v)
+ + 4*v(fail2_v) + 2*v(fail1_v) + v(fail0_v))/0.7
let done_flag = v(done_v)/0.7
meas tran fw_done find done_flag at=7999n
meas tran fw_step find step_code at=7999n
meas tran fw_failures find failures at=7999n
echo "fw_done = $&fw_done"
echo "fw_step = $&fw_step"
echo "fw_failures = $&fw_failures"
quit
.endc

.end

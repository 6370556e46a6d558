kawvo_cal d_cosim smoke: window 16, constant div_clk 101 MHz, expected code 15
* ----------------------------------------------------------------------------
* cosim_smoke.sp: the band search through d_cosim, code 15 expected
* ----------------------------------------------------------------------------
* div_clk 101 MHz, 1% above target: every count 161-162 > 160, every SAR bit kept
* (100 MHz avoided: counts equal to the target would rest on quantization)
.param vdd=1.8 fdiv=101e6
.include ../../benches/cosim/kawvo_cal.inc

vdd vdd 0 {vdd}
* sources through 1 kOhm with 100 ps edges
vclk clk_s 0 PULSE(0 {vdd} 50n 100p 100p 49.9n 100n)
rclk clk_s clk_ref 1k
vrst rst_s 0 PWL(0 0 330n 0 330.1n {vdd})
rrst rst_s rst_n 1k
vcs cs_s 0 PWL(0 0 1u 0 1.0001u {vdd} 2u {vdd} 2.0001u 0)
rcs cs_s cal_start 1k
vdiv div_s 0 PULSE(0 {vdd} 3n 100p 100p {0.5/fdiv-100p} {1/fdiv})
rdiv div_s div_clk 1k
rpd pd 0 1k
rw0 win0 0 1k
rw1 win1 0 1k

xcal vdd 0 clk_ref rst_n pd cal_start div_clk win0 win1
+ code0 code1 code2 code3 busy done error kawvo_cal_dc vhi={vdd}
* next-stage loads: bank switch gates and wires, about 10 fF a line
cl0 code0 0 10f
cl1 code1 0 10f
cl2 code2 0 10f
cl3 code3 0 10f
clb busy 0 10f
cld done 0 10f
cle error 0 10f

.control
set num_threads=1
tran 1n 12.5u
meas tran sm_c0 find v(code0) at=12.4u
meas tran sm_c1 find v(code1) at=12.4u
meas tran sm_c2 find v(code2) at=12.4u
meas tran sm_c3 find v(code3) at=12.4u
meas tran sm_busy find v(busy) at=12.4u
meas tran sm_done find v(done) at=12.4u
meas tran sm_err find v(error) at=12.4u
meas tran sm_tbusy when v(busy)=0.9 rise=1
meas tran sm_tdone when v(done)=0.9 rise=1
* logic high above half the supply; gt/eq, since > is a redirect here
let vh = 0.9
let cosim_code = (sm_c0 gt vh) + 2*(sm_c1 gt vh) + 4*(sm_c2 gt vh) + 8*(sm_c3 gt vh)
let cosim_busy = sm_busy gt vh
let cosim_done = sm_done gt vh
let cosim_error = sm_err gt vh
let cosim_search_us = (sm_tdone - sm_tbusy) * 1e6
let cosim_ok = (cosim_code eq 15) * (cosim_busy eq 0) * (cosim_done eq 1) * (cosim_error eq 0)
echo "cosim_code = $&cosim_code"
echo "cosim_busy = $&cosim_busy"
echo "cosim_done = $&cosim_done"
echo "cosim_error = $&cosim_error"
echo "cosim_search_us = $&cosim_search_us"
echo "cosim_ok = $&cosim_ok"
.endc
.end

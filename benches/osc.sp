Kawvo osc bench: the whole macro at one code and control voltage, woken at 2 ns
* Whole macro (core, tank, bias, buffer, divider) with the coil and the loads; pd falls at
* 2 ns through the driver, the kick-start starts the oscillation (no seed), and from
* 400 ns on post_osc.py measures the tank frequency, the divided output, each buffer
* output's swing and duty, and the divide ratio. The deck prints the running power and
* the tail's smallest margin of V_SD over V_SD,sat.
* Rows: main_typical, main_corners, buf_swing, buf_duty, div_ratio, run_power,
* tail_saturation, buf_duty_mismatch (signoff/kawvo.limits.toml).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* The leaf cells (core, tank, bias, buffer, divider) are supplied by signoff.
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8 code=8 vctrl=0.9
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 {vctrl}
vc0 c0_drv 0 {vdd*(code-2*floor(code/2))}
vc1 c1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3_drv 0 {vdd*floor(code/8)}
.control
set num_threads=1
save v(tankp) v(tankn) v(outp) v(outn) v(div4) i(vdd) v(vdd) v(xdut.xcore.ps) v(xdut.vddh)
save @m.xdut.xcore.xt0.msky130_fd_pr__pfet_01v8[vdsat]
tran 20p 1300n
* Running power: the supply's mean current over the measured span, times vdd
meas tran idd_avg avg i(vdd) from=900n to=1300n
meas tran vdd_avg avg v(vdd) from=900n to=1300n
let p_mw = -idd_avg*vdd_avg*1e3
print p_mw
* Tail saturation: V_SD of the tail against its V_SD,sat at the running point
* (one of the six tail units, all biased alike; V_SD,sat is the model's vdsat, taken as
* a magnitude since the kit reports it with the pfet's sign)
let vsd_tail = v(xdut.vddh) - v(xdut.xcore.ps)
let vsat_tail = abs(@m.xdut.xcore.xt0.msky130_fd_pr__pfet_01v8[vdsat])
let tail_m = vsd_tail - vsat_tail
meas tran tail_min min tail_m from=900n to=1300n
meas tran vsd_tail_min min vsd_tail from=900n to=1300n
meas tran vsat_tail_max max vsat_tail from=900n to=1300n
let tail_margin_mv = tail_min*1e3
print tail_margin_mv
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(tankp) v(tankn) v(outp) v(outn) v(div4)
.endc
.end

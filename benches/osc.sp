Kawvo osc bench: the whole macro at one code and control voltage, woken at 2 ns
* ----------------------------------------------------------------------------
* osc.sp: the whole macro running at one code and control
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* The leaf cells (core, tank, bias, buffer, divider) are supplied by signoff.
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
* Tail probe (review R15): a copy of one tail unit held at the tail's node voltages by
* E sources; it draws nothing from the macro, and its model vdsat is the tail's.
etg tg 0 xdut.vtail 0 1
ets ts 0 xdut.vddh 0 1
etd td 0 xdut.xcore.ps 0 1
xtref td tg ts ts sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96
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
save @m.xtref.msky130_fd_pr__pfet_01v8[vdsat]
tran 50p 1000n
* Running power: the supply's mean current over the measured span, times vdd
meas tran idd_avg avg i(vdd) from=600n to=1000n
meas tran vdd_avg avg v(vdd) from=600n to=1000n
let p_mw = -idd_avg*vdd_avg*1e3
print p_mw
* Tail saturation: V_SD of the tail against the probe copy's V_SD,sat (a magnitude)
let vsd_tail = v(xdut.vddh) - v(xdut.xcore.ps)
let vsat_tail = abs(@m.xtref.msky130_fd_pr__pfet_01v8[vdsat])
let tail_m = vsd_tail - vsat_tail
meas tran tail_min min tail_m from=600n to=1000n
meas tran vsd_tail_min min vsd_tail from=600n to=1000n
meas tran vsat_tail_max max vsat_tail from=600n to=1000n
let tail_margin_mv = tail_min*1e3
print tail_margin_mv
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(tankp) v(tankn) v(outp) v(outn) v(div4)
.endc
.end

Kawvo codestep bench: the carrier after live bank-code steps 1000 to 0111 and back
* ----------------------------------------------------------------------------
* codestep.sp: live code steps at control 0.9 V
* ----------------------------------------------------------------------------
* row code_settle (R20); woken at 2 ns at code 8, stepped once the bypass has opened:
* all four bits switch, and the off bits' bias charges every unit it serves
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8 vctrl=0.9
* steps after the bypass (2-4 us); each segment ends with 1 us settled
.param ts1=4.5u
.param ts2={ts1+2u}
.param tend={ts2+2u}
.csparam tstop={tend}
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 {vctrl}
vc0 c0_drv 0 pwl(0 0 {ts1} 0 {ts1+0.1n} {vdd} {ts2} {vdd} {ts2+0.1n} 0)
vc1 c1_drv 0 pwl(0 0 {ts1} 0 {ts1+0.1n} {vdd} {ts2} {vdd} {ts2+0.1n} 0)
vc2 c2_drv 0 pwl(0 0 {ts1} 0 {ts1+0.1n} {vdd} {ts2} {vdd} {ts2+0.1n} 0)
vc3 c3_drv 0 pwl(0 {vdd} {ts1} {vdd} {ts1+0.1n} 0 {ts2} 0 {ts2+0.1n} {vdd})
* Newton tolerance and step as in wakef.sp
.option reltol=1e-5 trtol=700
.control
set num_threads=1
save v(tankp) v(tankn) v(code3)
tran 50p $&tstop 0 50p
set wr_singlescale
set wr_vecnames
wrdata codestep.dat v(tankp) v(tankn) v(code3)
.endc
.end

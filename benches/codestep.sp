Kawvo codestep bench: the carrier after live bank-code steps, the row's pair and the search's
* ----------------------------------------------------------------------------
* codestep.sp: live code steps at control 0.9 V
* ----------------------------------------------------------------------------
* row code_settle (R20, R27); woken at 2 ns at code 8, then one chained run of steps
* 1000 to 0111 and back (the row's pair), 1000 to 0100, 0100 to 0110 and 0110 to 0010
* (the band search's own kinds of step)
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8 vctrl=0.9

* step times
* The first step comes after the bypass has ended. Each segment must last three of the
* post script's fitted time constants, or the run fails. Bit 3 switched off recovered with
* 400-560 ns at tt (runs of 1.5 and 2.5 us segments), so 1.5 us failed; 2.5 us allows 830 ns.
.param tfirst=1u
.param seg=2.5u
.param ts1={tfirst}
.param ts2={ts1+seg}
.param ts3={ts2+seg}
.param ts4={ts3+seg}
.param ts5={ts4+seg}
.param tend={ts5+seg}
.param tedge=0.1n
.csparam tstop={tend}

vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 {vctrl}

* codes 1000, 0111, 1000, 0100, 0110, 0010
vc0 c0_drv 0 pwl(0 0 {ts1} 0 {ts1+tedge} {vdd} {ts2} {vdd} {ts2+tedge} 0)
vc1 c1_drv 0 pwl(0 0 {ts1} 0 {ts1+tedge} {vdd} {ts2} {vdd} {ts2+tedge} 0
+ {ts4} 0 {ts4+tedge} {vdd})
vc2 c2_drv 0 pwl(0 0 {ts1} 0 {ts1+tedge} {vdd} {ts2} {vdd} {ts2+tedge} 0
+ {ts3} 0 {ts3+tedge} {vdd} {ts5} {vdd} {ts5+tedge} 0)
vc3 c3_drv 0 pwl(0 {vdd} {ts1} {vdd} {ts1+tedge} 0 {ts2} 0 {ts2+tedge} {vdd}
+ {ts3} {vdd} {ts3+tedge} 0)

* Newton tolerance and step as in wakef.sp
.option reltol=1e-5 trtol=700

.control
set num_threads=1
save v(tankp) v(tankn) v(code0) v(code1) v(code2) v(code3)
tran 50p $&tstop 0 50p
set wr_singlescale
set wr_vecnames
wrdata codestep.dat v(tankp) v(tankn) v(code0) v(code1) v(code2) v(code3)
.endc
.end

Kawvo wake bench: power-down release to a settled carrier and buffered outputs
* Whole macro with the coil and the loads, at code 0 or 15 (the rows' at). It starts
* powered down with the reference off; pd falls at 2 ns (post_wake.py takes that as the
* release). No seed: in power-down the clamps hold both tank nodes at vss, and the
* coil shorts them at DC, so a 1 mV differential initial condition is not a consistent
* state; the kick-start at release is what starts the carrier (review R5). post_wake.py
* prints t90_ns (the envelope stays at or above 90% of its settled value), buf_ns (both
* outputs swing 1.2 V pp at 45-55% duty), the time of first gain and the amplitude then.
* Rows: wake_t90, buf_startup; review R5.
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8 code=0 vctrl=0.9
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
save v(tankp) v(tankn) v(outp) v(outn)
tran 25p 1300n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(tankp) v(tankn) v(outp) v(outn)
.endc
.end

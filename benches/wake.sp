Kawvo wake bench: power-down release to a settled carrier and buffered outputs
* ----------------------------------------------------------------------------
* wake.sp: power-down release to a settled carrier
* ----------------------------------------------------------------------------
* rows wake_t90, buf_startup (R5); pd falls at 2 ns, the release for post_wake.py
* no seed: in PD the clamps and the coil hold both tank nodes at vss; the kick-start starts it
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

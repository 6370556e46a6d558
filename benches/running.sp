Kawvo running bench: the carrier from release until settled, one code and control
* ----------------------------------------------------------------------------
* running.sp: one release, then 3 us of running carrier
* ----------------------------------------------------------------------------
* no row (R19, recorded by make running-carrier): the tune window (750-820 ns) against the
* carrier settled over the run's last microsecond; code and vctrl by --at
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8 code=0 vctrl=0.3
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 {vctrl}
vc0 c0_drv 0 {vdd*(code-2*floor(code/2))}
vc1 c1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3_drv 0 {vdd*floor(code/8)}
* as wakef: reltol 1e-5, trtol 700, 50 ps (doc/failures.md items 56, 57)
.option reltol=1e-5 trtol=700
.control
set num_threads=1
save v(tankp) v(tankn) v(pd) v(xdut.xbias.byp)
* the last microsecond, long after the bypass has ended, is the settled reference
tran 50p 3u 0 50p
set wr_singlescale
set wr_vecnames
wrdata wakef.dat v(tankp) v(tankn) v(pd) v(xdut.xbias.byp)
.endc
.end

Kawvo wakef bench: the carrier after a power-down release and after short pd pulses
* ----------------------------------------------------------------------------
* wakef.sp: carrier frequency after every release, in one chained run
* ----------------------------------------------------------------------------
* row wake_frequency (R18, R19); a full power-down released at 2 ns, then pd pulses of
* 20 ns, 300 ns and 1 us, each released from a settled carrier with the bypass open
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8 code=8 vctrl=0.9
* segments: the bypass has ended and the carrier settled before each pulse; the
* last one holds 1 us more, settled, for the reference
.param seg=1.6u
.param t1={2n+seg}
.param t2={t1+20n+seg}
.param t3={t2+300n+seg}
.param tend={t3+1u+seg+1u}
.csparam tstop={tend}
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0
+ {t1} 0 {t1+0.1n} {vdd} {t1+20n} {vdd} {t1+20.1n} 0
+ {t2} 0 {t2+0.1n} {vdd} {t2+300n} {vdd} {t2+300.1n} 0
+ {t3} 0 {t3+0.1n} {vdd} {t3+1u} {vdd} {t3+1.0001u} 0)
vvc vctrl_drv 0 {vctrl}
vc0 c0_drv 0 {vdd*(code-2*floor(code/2))}
vc1 c1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3_drv 0 {vdd*floor(code/8)}
* Newton tolerance 1e-5: at the default 1e-3 the error on the slices' gate charge reads as
* a DC gate current (0.01-1 uA, changing with the step), which high-impedance nodes such as
* the tail gate's filter turn into drift.
* trtol 700 keeps the step control of reltol 1e-3; 50 ps keeps the trapezoidal rule's
* frequency error (-(w h)^2 / 12, 0.13% at 50 ps) steady from window to window.
.option reltol=1e-5 trtol=700
.control
set num_threads=1
save v(tankp) v(tankn) v(pd) v(xdut.xbias.byp)
tran 50p $&tstop 0 50p
set wr_singlescale
set wr_vecnames
wrdata wakef.dat v(tankp) v(tankn) v(pd) v(xdut.xbias.byp)
.endc
.end

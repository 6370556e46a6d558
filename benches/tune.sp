Kawvo tune bench: band ends of every code at control 0.3 and 1.5 V
* ----------------------------------------------------------------------------
* tune.sp: every code's band ends at 0.3 and 1.5 V
* ----------------------------------------------------------------------------
* row tune_cover (tune.cover_mhz); reviews R3, R16
* one wake-up a control end, at code 0, then the codes stepped live 1 to 15
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8

* step times
* Woken at 2 ns, code 0 is read over 750-820 ns (KAWVO_TSETTLE) and every later code over
* the last 70 ns of its hold (post_tune.py's HOLD and MSB_HOLD). Code 8 switches bits 0-2
* off at once and settles slowest: at ss_cold and 1.5 V, read 400 ns after the step, it
* lay 0.04 MHz under its value 800 ns after it, so it is held 1.5 holds.
.param tfirst=820n
.param hold=400n
.param hold8={1.5*hold}
.param tedge=0.1n
.param s1={tfirst}
.param s2={s1+hold}
.param s3={s2+hold}
.param s4={s3+hold}
.param s5={s4+hold}
.param s6={s5+hold}
.param s7={s6+hold}
.param s8={s7+hold}
.param s9={s8+hold8}
.param s10={s9+hold}
.param s11={s10+hold}
.param s12={s11+hold}
.param s13={s12+hold}
.param s14={s13+hold}
.param s15={s14+hold}
.csparam tstop={s15+hold}

* Newton tolerance and step as in wakef.sp: each run outlasts the tail gate filter's 3.6 us
.option reltol=1e-5 trtol=700

vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 0.9

* code k from sk
vc0 c0_drv 0 pwl(0 0 {s1} 0 {s1+tedge} {vdd} {s2} {vdd} {s2+tedge} 0
+ {s3} 0 {s3+tedge} {vdd} {s4} {vdd} {s4+tedge} 0 {s5} 0 {s5+tedge} {vdd}
+ {s6} {vdd} {s6+tedge} 0 {s7} 0 {s7+tedge} {vdd} {s8} {vdd} {s8+tedge} 0
+ {s9} 0 {s9+tedge} {vdd} {s10} {vdd} {s10+tedge} 0 {s11} 0 {s11+tedge} {vdd}
+ {s12} {vdd} {s12+tedge} 0 {s13} 0 {s13+tedge} {vdd} {s14} {vdd} {s14+tedge} 0
+ {s15} 0 {s15+tedge} {vdd})
vc1 c1_drv 0 pwl(0 0 {s2} 0 {s2+tedge} {vdd} {s4} {vdd} {s4+tedge} 0
+ {s6} 0 {s6+tedge} {vdd} {s8} {vdd} {s8+tedge} 0 {s10} 0 {s10+tedge} {vdd}
+ {s12} {vdd} {s12+tedge} 0 {s14} 0 {s14+tedge} {vdd})
vc2 c2_drv 0 pwl(0 0 {s4} 0 {s4+tedge} {vdd} {s8} {vdd} {s8+tedge} 0
+ {s12} 0 {s12+tedge} {vdd})
vc3 c3_drv 0 pwl(0 0 {s8} 0 {s8+tedge} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(c0_drv) v(c1_drv) v(c2_drv) v(c3_drv)

* band ends: lo = 0.3 V, hi = 1.5 V; 50 ps (doc/ci_time.md)
foreach vc 0.3 1.5
 alter vvc dc = $vc
 set vn = hi
 if $vc < 0.5
  set vn = lo
 end
 tran 50p $&tstop 0 50p
 wrdata tune_v{$vn}.dat v(tankp) v(tankn) v(c0_drv) v(c1_drv) v(c2_drv) v(c3_drv)
 destroy
end
.endc
.end

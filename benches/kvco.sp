Kawvo kvco bench: KVCO linearity of codes 0, 8 and 15 over control 0.4-1.4 V
* ----------------------------------------------------------------------------
* kvco.sp: KVCO of codes 0, 8 and 15
* ----------------------------------------------------------------------------
* row kvco_linearity (kvco.var_pct); reviews R2, R16
* one wake-up a code, at control 0.4 V, then the control stepped live to 1.4 V
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8

* step times
* Woken at 2 ns, 0.4 V is read over 750-820 ns (KAWVO_TSETTLE) and every later point over
* the last 70 ns of its hold, as post_kvco.py's KAWVO_THOLD.
.param tfirst=820n
.param hold=400n
.param tedge=2n
.param s1={tfirst}
.param s2={s1+hold}
.param s3={s2+hold}
.param s4={s3+hold}
.param s5={s4+hold}
.param s6={s5+hold}
.param s7={s6+hold}
.param s8={s7+hold}
.param s9={s8+hold}
.param s10={s9+hold}
.csparam tstop={s10+hold}

* Newton tolerance and step as in wakef.sp: each run outlasts the tail gate filter's 3.6 us,
* and at reltol 1e-3 the carrier drifted about 0.04 MHz over it (ss_cold)
.option reltol=1e-5 trtol=700

vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)

* control 0.4 V, then 0.1 V up at every sk
vvc vctrl_drv 0 pwl(0 0.4 {s1} 0.4 {s1+tedge} 0.5 {s2} 0.5 {s2+tedge} 0.6
+ {s3} 0.6 {s3+tedge} 0.7 {s4} 0.7 {s4+tedge} 0.8 {s5} 0.8 {s5+tedge} 0.9
+ {s6} 0.9 {s6+tedge} 1.0 {s7} 1.0 {s7+tedge} 1.1 {s8} 1.1 {s8+tedge} 1.2
+ {s9} 1.2 {s9+tedge} 1.3 {s10} 1.3 {s10+tedge} 1.4)
vc0 c0_drv 0 0
vc1 c1_drv 0 0
vc2 c2_drv 0 0
vc3 c3_drv 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(vctrl_drv) v(vdd)
let vsup = 0
op
let vsup = v(vdd)

* codes 0, 8 and 15; 50 ps (doc/ci_time.md)
foreach cs 0 8 15
 let v0 = 0
 let v1 = 0
 let v2 = 0
 let v3 = 0
 if $cs = 8
  let v3 = vsup
 end
 if $cs = 15
  let v0 = vsup
  let v1 = vsup
  let v2 = vsup
  let v3 = vsup
 end
 alter vc0 dc = $&v0
 alter vc1 dc = $&v1
 alter vc2 dc = $&v2
 alter vc3 dc = $&v3
 tran 50p $&tstop 0 50p
 wrdata kvco_c{$cs}.dat v(tankp) v(tankn) v(vctrl_drv)
 destroy
end
.endc
.end

Kawvo kvco bench: KVCO linearity of codes 0, 8 and 15 over control 0.4-1.4 V
* ----------------------------------------------------------------------------
* kvco.sp: KVCO of codes 0, 8 and 15
* ----------------------------------------------------------------------------
* row kvco_linearity (kvco.var_pct); reviews R2, R16
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 0.9
vc0 c0_drv 0 0
vc1 c1_drv 0 0
vc2 c2_drv 0 0
vc3 c3_drv 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(vdd)
let vsup = 0
op
let vsup = v(vdd)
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
 foreach mv 0400 0500 0600 0700 0800 0900 1000 1100 1200 1300 1400
  let vcv = $mv/1000
  alter vvc dc = $&vcv
  * woken at 2 ns; window 750-820 ns (KAWVO_TSETTLE): >= 23 cycles at 338 MHz; 50 ps (doc/ci_time.md)
  tran 50p 820n
  wrdata kvco_c{$cs}_v{$mv}.dat v(tankp) v(tankn)
  destroy
 end
end
.endc
.end

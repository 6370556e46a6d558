Kawvo reach bench: each band at control 0.3, 0.9 and 1.5 V
* ----------------------------------------------------------------------------
* reach.sp: each band's reach about control 0.9 V (outside CI)
* ----------------------------------------------------------------------------
* no row, outside CI (make reach); reviews R4, R16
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
foreach b3 0 1
 foreach b2 0 1
  foreach b1 0 1
   foreach b0 0 1
    let code = 8*$b3+4*$b2+2*$b1+$b0
    set cs = $&code
    let v0 = $b0*vsup
    let v1 = $b1*vsup
    let v2 = $b2*vsup
    let v3 = $b3*vsup
    alter vc0 dc = $&v0
    alter vc1 dc = $&v1
    alter vc2 dc = $&v2
    alter vc3 dc = $&v3
    * band ends and mid: lo = 0.3 V, mid = 0.9 V, hi = 1.5 V
    foreach vc 0.3 0.9 1.5
     alter vvc dc = $vc
     set vn = mid
     if $vc < 0.5
      set vn = lo
     end
     if $vc > 1.2
      set vn = hi
     end
     * woken at 2 ns; window 750-820 ns (KAWVO_TSETTLE): >= 23 cycles at 338 MHz; 50 ps (doc/ci_time.md)
     tran 50p 820n
     wrdata tune_c{$cs}_v{$vn}.dat v(tankp) v(tankn)
     destroy
    end
   end
  end
 end
end
.endc
.end

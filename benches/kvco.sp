Kawvo kvco bench: KVCO linearity of codes 0, 8 and 15 over control 0.4-1.4 V
* ----------------------------------------------------------------------------
* kvco.sp: KVCO of codes 0, 8 and 15
* ----------------------------------------------------------------------------
* row kvco_linearity (kvco.var_pct); reviews R2, R16
* one wake-up a control value, at code 0, then codes 8 and 15 stepped live
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8

* step times
* Woken at 2 ns, code 0 is read over 750-820 ns (KAWVO_TSETTLE) and codes 8 and 15 over
* the last 70 ns of their holds (post_kvco.py's HOLD). The control is not stepped live:
* stepped from 0.4 to 1.4 V in one run (ss_cold), vdiv fell a further 0.3-1.1 mV behind
* 0.35 vctrl with every 0.1 V step, and at 1.4 V the carrier lay up to 0.11 MHz under
* a wake-up at 1.4 V.
* Each run lasts 1.62 us, within the tail gate filter's 3.6 us, at the default reltol.
.param tfirst=820n
.param hold=400n
.param tedge=0.1n
.param s1={tfirst}
.param s2={s1+hold}
.csparam tstop={s2+hold}

vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 0.9

* code 0, 8 from s1, 15 from s2: bits only switch on
vc0 c0_drv 0 pwl(0 0 {s2} 0 {s2+tedge} {vdd})
vc1 c1_drv 0 pwl(0 0 {s2} 0 {s2+tedge} {vdd})
vc2 c2_drv 0 pwl(0 0 {s2} 0 {s2+tedge} {vdd})
vc3 c3_drv 0 pwl(0 0 {s1} 0 {s1+tedge} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tankp) v(tankn) v(c0_drv) v(c1_drv) v(c2_drv) v(c3_drv)

* control 0.4 to 1.4 V; 50 ps (doc/ci_time.md)
foreach mv 0400 0500 0600 0700 0800 0900 1000 1100 1200 1300 1400
 let vcv = $mv/1000
 alter vvc dc = $&vcv
 tran 50p $&tstop 0 50p
 wrdata kvco_v{$mv}.dat v(tankp) v(tankn) v(c0_drv) v(c1_drv) v(c2_drv) v(c3_drv)
 destroy
end
.endc
.end

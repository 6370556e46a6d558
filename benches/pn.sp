Kawvo pn bench: phase noise at 1 MHz offset, an ESTIMATE from .noise
* ----------------------------------------------------------------------------
* pn.sp: phase noise at 1 MHz, estimated from .noise
* ----------------------------------------------------------------------------
* an estimate, not a periodic noise analysis (ngspice has none): no cyclostationary
* weighting, no flicker up-conversion, no tap noise; row phase_noise (stretch)
.include spice/kawvo.spice
.include benches/fixture.spice
* the coil of benches/coil.spice as elements, so that .noise can put a noiseless 1 Ohm
* across the tank (rnz); the coil's 754 Ohm stays and makes its noise
lcoil tankp tankn 20n
rcoil tankp tankn 754
.param vdd=1.8 code=8 vctrl=0.9
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 {vctrl}
vc0 c0_drv 0 {vdd*(code-2*floor(code/2))}
vc1 c1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3_drv 0 {vdd*floor(code/8)}
rnz tankp tankn 1e9 noisy=0
vnz nzin 0 dc 0 ac 1
rnzin nzin 0 1k noisy=0
.option sparse
.control
set num_threads=1
save v(tankp) v(tankn) v(xdut.xcore.gvp) v(xdut.xcore.gvn)
* f0 and amplitude at control 0.9 V
tran 25p 500n
meas tran tz1 when v(tankp)=v(tankn) rise=100
meas tran tz2 when v(tankp)=v(tankn) rise=130
let f0 = 30/(tz2-tz1)
meas tran vpk max v(tankp) from=400n to=500n
meas tran vmn min v(tankp) from=400n to=500n
let amp = vpk - vmn
set s_f0 = $&f0
set s_amp = $&amp
* K_vvar: frequency and gate nodes' mean over the same 40 whole cycles, control 0.85, 0.95 V
alter vvc dc = 0.85
tran 25p 600n
meas tran ta1 when v(tankp)=v(tankn) rise=150
meas tran ta2 when v(tankp)=v(tankn) rise=190
meas tran ga_p avg v(xdut.xcore.gvp) from=ta1 to=ta2
meas tran ga_n avg v(xdut.xcore.gvn) from=ta1 to=ta2
let fa = 40/(ta2-ta1)
let ga = (ga_p + ga_n)/2
set s_fa = $&fa
set s_ga = $&ga
alter vvc dc = 0.95
tran 25p 600n
meas tran tb1 when v(tankp)=v(tankn) rise=150
meas tran tb2 when v(tankp)=v(tankn) rise=190
meas tran gb_p avg v(xdut.xcore.gvp) from=tb1 to=tb2
meas tran gb_n avg v(xdut.xcore.gvn) from=tb1 to=tb2
let fb = 40/(tb2-tb1)
let gb = (gb_p + gb_n)/2
set s_fb = $&fb
set s_gb = $&gb
* .noise at the running point (control 0.9 V, pd low: bypass open), coil replaced by a
* noiseless 1 Ohm
alter vvc dc = 0.9
alter @vpd[pwl] = [ 0 0 1n 0 ]
delete all
alter rnz = 1
let fn = $s_f0
noise v(tankp,tankn) vnz lin 1 $&fn $&fn
let i2 = onoise_spectrum^2
set s_i2 = $&i2
noise v(xdut.xcore.gvp) vnz lin 1 1e6 1e6
let vp2 = onoise_spectrum^2
set s_vp2 = $&vp2
noise v(xdut.xcore.gvn) vnz lin 1 1e6 1e6
let vn2 = onoise_spectrum^2
set s_vn2 = $&vn2
noise v(xdut.xcore.gvp,xdut.xcore.gvn) vnz lin 1 1e6 1e6
let vd2 = onoise_spectrum^2
set s_vd2 = $&vd2
* the taps' noise at 1 MHz, printed for reading: the estimate leaves it out
noise v(xdut.vsd1) vnz lin 1 1e6 1e6
let vn_tap1_nv = onoise_spectrum*1e9
set s_t1 = $&vn_tap1_nv
noise v(xdut.vsd2) vnz lin 1 1e6 1e6
let vn_tap2_nv = onoise_spectrum*1e9
set s_t2 = $&vn_tap2_nv
noise v(xdut.vsd3) vnz lin 1 1e6 1e6
let vn_tap3_nv = onoise_spectrum*1e9
let vd2 = $s_vd2
let vn_tap1_nv = $s_t1
let vn_tap2_nv = $s_t2
* common mode (gvp + gvn)/2: (2 vp2 + 2 vn2 - vd2)/4
let vcm2 = (2*$s_vp2 + 2*$s_vn2 - vd2)/4
let f0 = $s_f0
let amp = $s_amp
let i2 = $s_i2
let df = 1e6
* tank term: L = i2 Gamma_rms^2 / (2 (C A)^2 (2 pi df)^2), Gamma_rms^2 = 1/2, C from f0, 20 nH
let cap = 1/((2*pi*f0)^2*20e-9)
let ltank = i2*0.5/(2*(cap*amp)^2*(2*pi*df)^2)
* baseband term (R13): L = (K_vvar v_n)^2 / (2 df^2), v_n the gates' common-mode noise
let kvvar = ($s_fb - $s_fa)/($s_gb - $s_ga)
let lbb = kvvar^2*vcm2/(2*df^2)
let l1m_tank_dbc = 10*log10(ltank)
let l1m_bb_dbc = 10*log10(lbb)
let l1m_dbc = 10*log10(ltank + lbb)
let f0_mhz = f0/1e6
let amp_v = amp
let kvvar_mhz_v = kvvar/1e6
let vn_gate_nv = sqrt(vcm2)*1e9
let vn_gvp_nv = sqrt($s_vp2)*1e9
let gate_085_v = $s_ga
let gate_095_v = $s_gb
print f0_mhz amp_v gate_085_v gate_095_v kvvar_mhz_v vn_gvp_nv vn_gate_nv
print vn_tap1_nv vn_tap2_nv vn_tap3_nv
print l1m_tank_dbc l1m_bb_dbc l1m_dbc
.endc
.end

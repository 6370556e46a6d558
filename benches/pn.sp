Kawvo pn bench: phase noise at 1 MHz offset, an ESTIMATE from .noise
* ----------------------------------------------------------------------------
* pn.sp: phase noise at 1 MHz, estimated from .noise
* ----------------------------------------------------------------------------
* an estimate, not a periodic noise analysis (ngspice has none): no cyclostationary
* weighting, no flicker up-conversion; row phase_noise (stretch)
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
* probes for the sensitivities: a small DC current into a tap or the tail gate, zero
* (open) outside its own run; nets by name, as the bias may change around them
iprb1 0 xdut.vsd1 dc 0
iprb2 0 xdut.vsd2 dc 0
iprb3 0 xdut.vsd3 dc 0
iprbt 0 xdut.vtail dc 0
* frequency noise of the baseband nodes together: a chain of noiseless VCVS that sums
* K x v(node), its gains set once the K are known, so that .noise keeps the nodes' correlation
efm1 fm1 0 xdut.xcore.gvp 0 0
efm2 fm2 fm1 xdut.xcore.gvn 0 0
efm3 fm3 fm2 xdut.vsd1 0 0
efm4 fm4 fm3 xdut.vsd2 0 0
efm5 fm5 fm4 xdut.vsd3 0 0
efm6 fm fm5 xdut.vtail 0 0
vnz nzin 0 dc 0 ac 1
rnzin nzin 0 1k noisy=0
.option sparse
.control
set num_threads=1
save v(tankp) v(tankn) v(xdut.xcore.gvp) v(xdut.xcore.gvn)
+ v(xdut.vsd1) v(xdut.vsd2) v(xdut.vsd3) v(xdut.vtail)
* f0 and amplitude at control 0.9 V; the same run is the reference of the probes
tran 25p 600n
meas tran tz1 when v(tankp)=v(tankn) rise=100
meas tran tz2 when v(tankp)=v(tankn) rise=130
let f0 = 30/(tz2-tz1)
meas tran vpk max v(tankp) from=400n to=500n
meas tran vmn min v(tankp) from=400n to=500n
let amp = vpk - vmn
set s_f0 = $&f0
set s_amp = $&amp
meas tran tr1 when v(tankp)=v(tankn) rise=150
meas tran tr2 when v(tankp)=v(tankn) rise=190
meas tran r_t1 avg v(xdut.vsd1) from=tr1 to=tr2
meas tran r_t2 avg v(xdut.vsd2) from=tr1 to=tr2
meas tran r_t3 avg v(xdut.vsd3) from=tr1 to=tr2
meas tran r_tl avg v(xdut.vtail) from=tr1 to=tr2
meas tran r_gp avg v(xdut.xcore.gvp) from=tr1 to=tr2
meas tran r_gn avg v(xdut.xcore.gvn) from=tr1 to=tr2
let fr = 40/(tr2-tr1)
let rg = (r_gp + r_gn)/2
set s_rg = $&rg
set s_fr = $&fr
set s_rt1 = $&r_t1
set s_rt2 = $&r_t2
set s_rt3 = $&r_t3
set s_rtl = $&r_tl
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
alter vvc dc = 0.9
* K of each tap and of the tail gate: 3 uA into the node (13-16 mV on a tap, 24-29 mV on
* the tail gate), frequency and the node's mean over the reference's 40 cycles
alter iprb1 dc = 3u
tran 25p 600n
meas tran tp11 when v(tankp)=v(tankn) rise=150
meas tran tp12 when v(tankp)=v(tankn) rise=190
meas tran p1_v avg v(xdut.vsd1) from=tp11 to=tp12
let fp1 = 40/(tp12-tp11)
set s_fp1 = $&fp1
set s_p1 = $&p1_v
alter iprb1 dc = 0
alter iprb2 dc = 3u
tran 25p 600n
meas tran tp21 when v(tankp)=v(tankn) rise=150
meas tran tp22 when v(tankp)=v(tankn) rise=190
meas tran p2_v avg v(xdut.vsd2) from=tp21 to=tp22
let fp2 = 40/(tp22-tp21)
set s_fp2 = $&fp2
set s_p2 = $&p2_v
alter iprb2 dc = 0
alter iprb3 dc = 3u
tran 25p 600n
meas tran tp31 when v(tankp)=v(tankn) rise=150
meas tran tp32 when v(tankp)=v(tankn) rise=190
meas tran p3_v avg v(xdut.vsd3) from=tp31 to=tp32
let fp3 = 40/(tp32-tp31)
set s_fp3 = $&fp3
set s_p3 = $&p3_v
alter iprb3 dc = 0
alter iprbt dc = 3u
tran 25p 600n
meas tran tpt1 when v(tankp)=v(tankn) rise=150
meas tran tpt2 when v(tankp)=v(tankn) rise=190
meas tran pt_v avg v(xdut.vtail) from=tpt1 to=tpt2
* the tail gate also moves the taps (their sources) and the gates: K_tail is taken net of them
meas tran pt_t1 avg v(xdut.vsd1) from=tpt1 to=tpt2
meas tran pt_t2 avg v(xdut.vsd2) from=tpt1 to=tpt2
meas tran pt_t3 avg v(xdut.vsd3) from=tpt1 to=tpt2
meas tran pt_gp avg v(xdut.xcore.gvp) from=tpt1 to=tpt2
meas tran pt_gn avg v(xdut.xcore.gvn) from=tpt1 to=tpt2
let fpt = 40/(tpt2-tpt1)
let ptg = (pt_gp + pt_gn)/2
set s_fpt = $&fpt
set s_pt = $&pt_v
set s_ptt1 = $&pt_t1
set s_ptt2 = $&pt_t2
set s_ptt3 = $&pt_t3
set s_ptg = $&ptg
alter iprbt dc = 0
* the K, Hz/V: gates from the control step, taps and tail from their probes
let kvvar = ($s_fb - $s_fa)/($s_gb - $s_ga)
let ktap1 = ($s_fp1 - $s_fr)/($s_p1 - $s_rt1)
let ktap2 = ($s_fp2 - $s_fr)/($s_p2 - $s_rt2)
let ktap3 = ($s_fp3 - $s_fr)/($s_p3 - $s_rt3)
let dft = $s_fpt - $s_fr - ktap1*($s_ptt1 - $s_rt1) - ktap2*($s_ptt2 - $s_rt2)
let dft = dft - ktap3*($s_ptt3 - $s_rt3) - kvvar*($s_ptg - $s_rg)
let ktail = dft/($s_pt - $s_rtl)
set s_kvvar = $&kvvar
set s_ktap1 = $&ktap1
set s_ktap2 = $&ktap2
set s_ktap3 = $&ktap3
set s_ktail = $&ktail
let kgate = kvvar/2
alter @efm1[gain] = $&kgate
alter @efm2[gain] = $&kgate
alter @efm3[gain] = $&ktap1
alter @efm4[gain] = $&ktap2
alter @efm5[gain] = $&ktap3
alter @efm6[gain] = $&ktail
* .noise at the running point (control 0.9 V, pd low: bypass open), coil replaced by a
* noiseless 1 Ohm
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
* taps and tail gate at 1 MHz
noise v(xdut.vsd1) vnz lin 1 1e6 1e6
let t12 = onoise_spectrum^2
set s_t12 = $&t12
noise v(xdut.vsd2) vnz lin 1 1e6 1e6
let t22 = onoise_spectrum^2
set s_t22 = $&t22
noise v(xdut.vsd3) vnz lin 1 1e6 1e6
let t32 = onoise_spectrum^2
set s_t32 = $&t32
noise v(xdut.vtail) vnz lin 1 1e6 1e6
let tl2 = onoise_spectrum^2
set s_tl2 = $&tl2
noise v(fm) vnz lin 1 1e6 1e6
let fm2 = onoise_spectrum^2
set s_fm2 = $&fm2
let vd2 = $s_vd2
* common mode (gvp + gvn)/2: (2 vp2 + 2 vn2 - vd2)/4
let vcm2 = (2*$s_vp2 + 2*$s_vn2 - vd2)/4
let f0 = $s_f0
let amp = $s_amp
let i2 = $s_i2
let df = 1e6
* tank term: L = i2 Gamma_rms^2 / (2 (C A)^2 (2 pi df)^2), Gamma_rms^2 = 1/2, C from f0, 20 nH
let cap = 1/((2*pi*f0)^2*20e-9)
let ltank = i2*0.5/(2*(cap*amp)^2*(2*pi*df)^2)
* baseband terms: L = (K v_n)^2 / (2 df^2), K the carrier's slope against the node's
* mean; v_n for the gates is their common-mode noise (R13), for the taps (R22) and the
* tail gate their own. The sum takes the frequency noise of all of them at once (fm), as
* the tail gate also feeds the taps' sources.
let kvvar = $s_kvvar
let ktap1 = $s_ktap1
let ktap2 = $s_ktap2
let ktap3 = $s_ktap3
let ktail = $s_ktail
let lvvar = kvvar^2*vcm2/(2*df^2)
let ltap1 = ktap1^2*$s_t12/(2*df^2)
let ltap2 = ktap2^2*$s_t22/(2*df^2)
let ltap3 = ktap3^2*$s_t32/(2*df^2)
let ltail = ktail^2*$s_tl2/(2*df^2)
let lbb = $s_fm2/(2*df^2)
let l1m_tank_dbc = 10*log10(ltank)
let l1m_vvar_dbc = 10*log10(lvvar)
let l1m_tail_dbc = 10*log10(ltail)
let l1m_tap1_dbc = 10*log10(ltap1)
let l1m_tap2_dbc = 10*log10(ltap2)
let l1m_tap3_dbc = 10*log10(ltap3)
let l1m_bb_dbc = 10*log10(lbb)
let l1m_dbc = 10*log10(ltank + lbb)
let f0_mhz = f0/1e6
let amp_v = amp
let kvvar_mhz_v = kvvar/1e6
let ktap1_mhz_v = ktap1/1e6
let ktap2_mhz_v = ktap2/1e6
let ktap3_mhz_v = ktap3/1e6
let ktail_mhz_v = ktail/1e6
let step_tap1_mv = ($s_p1 - $s_rt1)*1e3
let step_tap2_mv = ($s_p2 - $s_rt2)*1e3
let step_tap3_mv = ($s_p3 - $s_rt3)*1e3
let step_tail_mv = ($s_pt - $s_rtl)*1e3
let vn_gate_nv = sqrt(vcm2)*1e9
let vn_gvp_nv = sqrt($s_vp2)*1e9
let vn_tap1_nv = sqrt($s_t12)*1e9
let vn_tap2_nv = sqrt($s_t22)*1e9
let vn_tap3_nv = sqrt($s_t32)*1e9
let vn_tail_nv = sqrt($s_tl2)*1e9
let gate_085_v = $s_ga
let gate_095_v = $s_gb
print f0_mhz amp_v gate_085_v gate_095_v kvvar_mhz_v vn_gvp_nv vn_gate_nv
print ktap1_mhz_v ktap2_mhz_v ktap3_mhz_v ktail_mhz_v
print step_tap1_mv step_tap2_mv step_tap3_mv step_tail_mv
print vn_tap1_nv vn_tap2_nv vn_tap3_nv vn_tail_nv
print l1m_tank_dbc l1m_vvar_dbc l1m_tail_dbc l1m_tap1_dbc l1m_tap2_dbc l1m_tap3_dbc
print l1m_bb_dbc l1m_dbc
.endc
.end

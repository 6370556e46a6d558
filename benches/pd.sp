Kawvo pd bench: current into every pin in power-down
* ----------------------------------------------------------------------------
* pd.sp: the macro's pin currents in power-down
* ----------------------------------------------------------------------------
* pd high through its driver, reference off, control at 1.5 V, code 0000 then 1111.
* Averages over 800 ns to 1 us of a transient (a failed operating point would
* silently become one). Row: pd_current (at 85 C).
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 {vdd}
vvc vctrl_drv 0 1.5
vc0 c0_drv 0 0
vc1 c1_drv 0 0
vc2 c2_drv 0 0
vc3 c3_drv 0 0
.control
set num_threads=1
save i(vdd) i(viref) i(vvc) i(vc0) i(vc1) i(vc2) i(vc3) v(iref) v(vdd)
* code 0000
tran 1n 1u
meas tran a0_vdd avg i(vdd) from=800n to=1u
meas tran a0_ref avg i(viref) from=800n to=1u
meas tran a0_vc avg i(vvc) from=800n to=1u
meas tran a0_c0 avg i(vc0) from=800n to=1u
meas tran a0_c1 avg i(vc1) from=800n to=1u
meas tran a0_c2 avg i(vc2) from=800n to=1u
meas tran a0_c3 avg i(vc3) from=800n to=1u
meas tran v0_iref avg v(iref) from=800n to=1u
* magnitudes in uA, each pin
let vdd_c0_ua = abs(a0_vdd)*1e6
let iref_c0_ua = abs(a0_ref)*1e6
let vctrl_c0_ua = abs(a0_vc)*1e6
let code0_c0_ua = abs(a0_c0)*1e6
let code1_c0_ua = abs(a0_c1)*1e6
let code2_c0_ua = abs(a0_c2)*1e6
let code3_c0_ua = abs(a0_c3)*1e6
let idd_c0_ua = vdd_c0_ua + iref_c0_ua + vctrl_c0_ua + code0_c0_ua + code1_c0_ua + code2_c0_ua + code3_c0_ua
set s_vdd_c0_ua = "$&vdd_c0_ua"
set s_iref_c0_ua = "$&iref_c0_ua"
set s_vctrl_c0_ua = "$&vctrl_c0_ua"
set s_code0_c0_ua = "$&code0_c0_ua"
set s_code1_c0_ua = "$&code1_c0_ua"
set s_code2_c0_ua = "$&code2_c0_ua"
set s_code3_c0_ua = "$&code3_c0_ua"
set s_idd_c0_ua = "$&idd_c0_ua"
set s_v0_iref = "$&v0_iref"
* code 1111
let vsup = v(vdd)[0]
alter vc0 dc = $&vsup
alter vc1 dc = $&vsup
alter vc2 dc = $&vsup
alter vc3 dc = $&vsup
tran 1n 1u
meas tran a15_vdd avg i(vdd) from=800n to=1u
meas tran a15_ref avg i(viref) from=800n to=1u
meas tran a15_vc avg i(vvc) from=800n to=1u
meas tran a15_c0 avg i(vc0) from=800n to=1u
meas tran a15_c1 avg i(vc1) from=800n to=1u
meas tran a15_c2 avg i(vc2) from=800n to=1u
meas tran a15_c3 avg i(vc3) from=800n to=1u
meas tran v15_iref avg v(iref) from=800n to=1u
let vdd_c15_ua = abs(a15_vdd)*1e6
let iref_c15_ua = abs(a15_ref)*1e6
let vctrl_c15_ua = abs(a15_vc)*1e6
let code0_c15_ua = abs(a15_c0)*1e6
let code1_c15_ua = abs(a15_c1)*1e6
let code2_c15_ua = abs(a15_c2)*1e6
let code3_c15_ua = abs(a15_c3)*1e6
let idd_c15_ua = vdd_c15_ua + iref_c15_ua + vctrl_c15_ua + code0_c15_ua + code1_c15_ua + code2_c15_ua + code3_c15_ua
* code 0000's figures, kept across the second run
let vdd_c0_ua = $s_vdd_c0_ua
let iref_c0_ua = $s_iref_c0_ua
let vctrl_c0_ua = $s_vctrl_c0_ua
let code0_c0_ua = $s_code0_c0_ua
let code1_c0_ua = $s_code1_c0_ua
let code2_c0_ua = $s_code2_c0_ua
let code3_c0_ua = $s_code3_c0_ua
let idd_c0_ua = $s_idd_c0_ua
let v0_iref = $s_v0_iref
* the figure: every pin, the worse code
let idd_ua = max(idd_c0_ua, idd_c15_ua)
print vdd_c0_ua iref_c0_ua vctrl_c0_ua code0_c0_ua code1_c0_ua code2_c0_ua code3_c0_ua
print vdd_c15_ua iref_c15_ua vctrl_c15_ua code0_c15_ua code1_c15_ua code2_c15_ua code3_c15_ua
print v0_iref v15_iref idd_c0_ua idd_c15_ua idd_ua
.endc
.end

Kawvo pd bench: supply current in power-down
* Whole macro held in power-down (pd high through its driver, the reference off) at
* control 1.5 V, at code 0000 and at 1111. The figure is the supply's current plus the
* iref pin's, averaged over the last 200 ns of a 1 us transient (a transient, since a
* failed operating point would silently become one), the worse of the two codes. Also
* printed: each code's figure, the iref pin's voltage (review R1) and the control pin's
* current (the vvar divider, about 1.5 uA at 1.5 V, fed by the system's control source).
* Row: pd_current (at 85 C).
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
save i(vdd) i(viref) v(iref) i(vvc) v(vdd)
tran 1n 1u
meas tran i0_vdd avg i(vdd) from=800n to=1u
meas tran i0_ref avg i(viref) from=800n to=1u
meas tran v0_iref avg v(iref) from=800n to=1u
meas tran i0_vc avg i(vvc) from=800n to=1u
* Currents drawn from the supply are negative in ngspice's sign: the figure is the drawn one
let idd0 = (abs(i0_vdd) + abs(i0_ref))*1e6
let ivc0 = -i0_vc*1e6
set s_idd0 = $&idd0
set s_viref0 = $&v0_iref
set s_ivc0 = $&ivc0
let vsup = v(vdd)[0]
alter vc0 dc = $&vsup
alter vc1 dc = $&vsup
alter vc2 dc = $&vsup
alter vc3 dc = $&vsup
tran 1n 1u
meas tran i15_vdd avg i(vdd) from=800n to=1u
meas tran i15_ref avg i(viref) from=800n to=1u
meas tran v15_iref avg v(iref) from=800n to=1u
let idd_c15_ua = (abs(i15_vdd) + abs(i15_ref))*1e6
let idd_c0_ua = $s_idd0
let v0_iref = $s_viref0
let vctrl_ua = $s_ivc0
let idd_ua = max(idd_c0_ua, idd_c15_ua)
print idd_c0_ua idd_c15_ua idd_ua v0_iref v15_iref vctrl_ua
.endc
.end

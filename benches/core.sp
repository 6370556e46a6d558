Kawvo core bench: tank frequency at code 8 and control 0.9 V, woken at 2 ns
* ----------------------------------------------------------------------------
* core.sp: the drawn core's frequency, for signoff/core.toml
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* kawvo_core from signoff (extracted); bias, buffer and divider from core.toml's
* [spice] include, as schematics
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8 code=8 vctrl=0.9
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 {vctrl}
vc0 c0_drv 0 {vdd*(code-2*floor(code/2))}
vc1 c1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3_drv 0 {vdd*floor(code/8)}
.control
set num_threads=1
save v(tankp) v(tankn) v(xdut.xcore.ps) v(xdut.xcore.gpp) v(xdut.xcore.gpn)
+ v(xdut.xcore.gvp) v(xdut.xcore.gvn) v(xdut.xcore.ua0) v(xdut.xcore.ub0)
tran 20p 390n
* frequency: 25 cycles between interpolated rising zero crossings after 300 ns
let vd = v(tankp) - v(tankn)
meas tran tz0 when vd=0 rise=1 from=300n
meas tran tz25 when vd=0 rise=26 from=300n
let fvco_mhz = 25/(tz25 - tz0)/1e6
print fvco_mhz
* inner nets that the benches probe (review R15), labelled in the layout: means
meas tran ps_v avg v(xdut.xcore.ps) from=300n to=390n
meas tran gpp_v avg v(xdut.xcore.gpp) from=300n to=390n
meas tran gpn_v avg v(xdut.xcore.gpn) from=300n to=390n
meas tran gvp_v avg v(xdut.xcore.gvp) from=300n to=390n
meas tran gvn_v avg v(xdut.xcore.gvn) from=300n to=390n
meas tran ua0_v avg v(xdut.xcore.ua0) from=300n to=390n
meas tran ub0_v avg v(xdut.xcore.ub0) from=300n to=390n
.endc
.end

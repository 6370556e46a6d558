Kawvo stress bench: the largest voltage across a gate oxide in the tank, while running
* ----------------------------------------------------------------------------
* stress.sp: gate-oxide voltages of the tank and pair, running
* ----------------------------------------------------------------------------
* vox_varw_v (slice gate to n-well) is for reading: vox_max_v leaves it out
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8 code=0 vctrl=0.3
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
save v(tankp) v(tankn) v(vdd) v(code0) v(xdut.xcore.gvp) v(xdut.xcore.gvn) v(xdut.vsd1) v(xdut.vsd2) v(xdut.vsd3)
+ v(xdut.xcore.ua0) v(xdut.xcore.ub0) v(xdut.xcore.gpp) v(xdut.xcore.gpn) v(xdut.xcore.ps)
tran 50p 500n
let g1 = max(abs(v(xdut.xcore.gvp)-v(xdut.vsd1)), abs(v(xdut.xcore.gvn)-v(xdut.vsd1)))
let g2 = max(abs(v(xdut.xcore.gvp)-v(xdut.vsd2)), abs(v(xdut.xcore.gvn)-v(xdut.vsd2)))
let g3 = max(abs(v(xdut.xcore.gvp)-v(xdut.vsd3)), abs(v(xdut.xcore.gvn)-v(xdut.vsd3)))
let gw = max(abs(v(xdut.xcore.gvp)-v(vdd)), abs(v(xdut.xcore.gvn)-v(vdd)))
let gb = max(abs(v(code0)-v(xdut.xcore.ua0)), abs(v(code0)-v(xdut.xcore.ub0)))
* NMOS pair: gate on one tank node, drain on the other, source at vss;
* PMOS pair: gate gpp/gpn, drain on a tank node, source at ps
let gpn1 = max(abs(v(tankp)-v(tankn)), max(abs(v(tankp)), abs(v(tankn))))
let gpp1 = max(abs(v(xdut.xcore.gpp)-v(xdut.xcore.ps)), abs(v(xdut.xcore.gpn)-v(xdut.xcore.ps)))
let gpp2 = max(abs(v(xdut.xcore.gpp)-v(tankp)), abs(v(xdut.xcore.gpn)-v(tankn)))
let gp = max(gpn1, max(gpp1, gpp2))
meas tran vox_var1_v max g1 from=300n to=500n
meas tran vox_var2_v max g2 from=300n to=500n
meas tran vox_var3_v max g3 from=300n to=500n
meas tran vox_varw_v max gw from=300n to=500n
meas tran vox_bank_v max gb from=300n to=500n
meas tran vox_pair_v max gp from=300n to=500n
let vox_max_v = max(max(max(vox_var1_v, vox_var2_v), max(vox_var3_v, vox_bank_v)), vox_pair_v)
print vox_max_v
.endc
.end

Kawvo block bench: power-down current of the whole macro, block by block
* ----------------------------------------------------------------------------
* pd_split.sp: power-down current of each block of the macro
* ----------------------------------------------------------------------------
* each block on its own supply source; vhs splits vddh between core and bias
* pd high, reference off, coil across the tank; 800 ns to 1 us of a transient
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/core.spice
.include ../../spice/tank.spice
.include ../../spice/bias.spice
.include ../../spice/buffer.spice
.include ../../spice/divider.spice
.include ../coil.spice
.param vdd=1.8
.param vctrl=1.5
.param code=0
* supplies, one a block
vcore vddc 0 {vdd}
vbias vddb 0 {vdd}
vbuf vddu 0 {vdd}
vdiv vddd 0 {vdd}
vrs vref_sup 0 {vdd}
* drivers through 1 kOhm
vpd pd_drv 0 {vdd}
rdpd pd_drv pd 1k
vvc vctrl_drv 0 {vctrl}
rdvc vctrl_drv vctrl 1k
vcd c_drv 0 {vdd*code/15}
rdc0 c_drv code0 1k
rdc1 c_drv code1 1k
rdc2 c_drv code2 1k
rdc3 c_drv code3 1k
* the macro's blocks (as spice/kawvo.spice), vddh split by vhs
xbias vddb 0 iref pd vddhb vtail vbp vctrl vvar vsd1 vsd2 vsd3 vmid kawvo_bias
vhs vddh vddhb 0
xcore vddc 0 tankp tankn vtail vbp vddh vvar vsd1 vsd2 vsd3 vmid pd code0 code1 code2 code3 kawvo_core
xbuf vddu 0 tankp tankn pd outp outn kawvo_buf
xdiv vddd 0 outp outn pd div4 kawvo_div
xcoil tankp tankn coil
cldp outp 0 120f
cldn outn 0 120f
cldd div4 0 20f
* the system's reference, off in power-down (benches/fixture.spice)
iref_bg xrefd 0 10u
xrefd xrefd xrefd vref_sup vref_sup sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefo xrefo xrefd vref_sup vref_sup sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefs irefm pd xrefo vref_sup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
viref irefm iref 0
.control
set num_threads=1
save i(vcore) i(vbias) i(vbuf) i(vdiv) i(vhs) i(viref) i(vvc) i(vcd) v(vddh)
tran 1n 1u
meas tran a_core avg i(vcore) from=800n to=1u
meas tran a_bias avg i(vbias) from=800n to=1u
meas tran a_buf avg i(vbuf) from=800n to=1u
meas tran a_div avg i(vdiv) from=800n to=1u
meas tran a_hs avg i(vhs) from=800n to=1u
meas tran a_ref avg i(viref) from=800n to=1u
meas tran a_vc avg i(vvc) from=800n to=1u
meas tran a_cd avg i(vcd) from=800n to=1u
meas tran vddh_pd_v avg v(vddh) from=800n to=1u
* drawn currents, positive; the header's current into kawvo_bias through vddh
let core_ua = -a_core*1e6
let bias_ua = -a_bias*1e6
let buf_ua = -a_buf*1e6
let div_ua = -a_div*1e6
let vddh_to_bias_ua = a_hs*1e6
let iref_ua = a_ref*1e6
let vctrl_ua = -a_vc*1e6
let code_ua = -a_cd*1e6
let total_ua = core_ua + bias_ua + buf_ua + div_ua + abs(iref_ua) + abs(vctrl_ua) + abs(code_ua)
echo "core_ua = $&core_ua"
echo "bias_ua = $&bias_ua"
echo "buf_ua = $&buf_ua"
echo "div_ua = $&div_ua"
echo "vddh_to_bias_ua = $&vddh_to_bias_ua"
echo "iref_ua = $&iref_ua"
echo "vctrl_ua = $&vctrl_ua"
echo "code_ua = $&code_ua"
echo "vddh_pd_v = $&vddh_pd_v"
echo "total_ua = $&total_ua"
.endc
.end

Kawvo loop bench: loop gains of the buffer's self-bias and the vvar follower
* ----------------------------------------------------------------------------
* loop.sp: loop gains of the buffer and the vvar follower
* ----------------------------------------------------------------------------
* rows buf_loop_pm, vvar_loop_pm (scripts/post_loop.py); tt, 1.8 V, 27 C as written

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/buffer.spice
.include ../spice/bias.spice
.include ../spice/tank.spice

.param vdd=1.8
.param vcm=0.75
.param rs=290
.param vctrl=0.9

Vdd vdd 0 {vdd}
Vss vss 0 0

* 1. buffer: one side (kawvo_buf_ac, inv1, inv2 into its load), broken where Rf leaves
* the output (mid -> rfo): Rf is several times the output resistance, the pole barely moves
* pd low (running), through a driver resistance
Vpd pdsrc 0 0
Rpd pdsrc pd 1k
* tank side of Cc at the common mode through the tank's impedance
Vcm vcmsrc 0 {vcm}
Rtk vcmsrc tank {rs}
Xac tank in rfo vss kawvo_buf_ac
Xi1 vdd vss in mid pd kawvo_buf_inv1
* second inverter into the divider-side load: 100 fF + 20 fF wire + 5 fF of clock gates
Xi2 vdd vss mid out pd kawvo_buf_inv2
Cload out 0 125f
* loop-break fixture (bench only): Lbrk closes DC, Cinj injects AC
Lbrk mid rfo 1e6
Cinj rfo inj 1
Vinj inj 0 DC 0 AC 1

* 2. tuning follower on a running kawvo_bias's vtail and taps, into the 2 pF on vvar and both
* varactor sides; its input from the attenuator (running) or from the wake divider's tap
* through its two switches, about 30 kOhm (wake-up); broken at its inverting input
Iref 0 irefp 10u
Xbias vdd vss irefp pdf vdd vtail vbp vctrlb vvarb vsd1 vsd2 vsd3 vmid kawvo_bias
Vpdf pdfs 0 0
Rpdf pdfs pdf 1k
Vcb vctrlb 0 {vctrl}
* attenuator as in kawvo_bias, its foot switch on
Vat vats 0 {vctrl}
Xra1 vats vatt vss sky130_fd_pr__res_high_po w=0.35 l=19551
Xra2 vatt vaft vss sky130_fd_pr__res_high_po w=0.35 l=10515
Xca1 vatt vats sky130_fd_pr__cap_mim_m3_1 w=47.6 l=47.6
Xca2 vatt vaft sky130_fd_pr__cap_mim_m3_1 w=63 l=63
Xaft vaft vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* wake divider's tap
Vin vins 0 {0.35*vctrl}
Rin vins vinw 30k
Vsel vsels 0 0
* the wake tap adds to the attenuator, as in kawvo_bias: the attenuator always hangs on vin
Rsa vatt vin 1
Rsw vinw vin r={1e12+1-1e12*v(vsels)}
Xvut vdd vss vin fbk vvar vtail kawvo_vtun
Xcvv vvar vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
Vtcm tcms 0 {vcm}
Rtp tcms tankp {rs}
Rtn tcms tankn {rs}
Xvp tankp gvp vvar vsd1 vsd2 vsd3 vdd vss kawvo_var_side
Xvn tankn gvn vvar vsd1 vsd2 vsd3 vdd vss kawvo_var_side
* loop-break fixture (bench only), at the follower's inverting input
Lbrf vvar fbk 1e6
Cinf fbk injf 1
Vinf injf 0 DC 0 AC 0
* 3. the replica's V-I converter on that vtail: Vk2 through the ladder's 50 kOhm, its sink
* on the replica as in kawvo_bias; broken between vx and inm (printed only)
Vk2 vk2s 0 {0.16*vdd/1.8}
Rk2 vk2s vk2 50k
Xvi vdd vss vk2 fbv vxv vbq vtail kawvo_vi
Xrq1 vdd rq1 vss sky130_fd_pr__res_high_po w=0.35 l=1.9
Xrq2 rq1 rq2 vss sky130_fd_pr__res_high_po w=0.35 l=1.9
Xrq3 rq2 rq3 vss sky130_fd_pr__res_high_po w=0.35 l=1.9
Xrq4 rq3 rq4 vss sky130_fd_pr__res_high_po w=0.35 l=1.9
Xrq5 rq4 vpq vss sky130_fd_pr__res_high_po w=0.35 l=1.9
Xpq vbq vbq vpq vpq sky130_fd_pr__pfet_01v8 w=5.12 l=0.15 nf=2 ad=0.74 as=1.48 pd=5.86 ps=11.72
Xcq vbq vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* loop-break fixture (bench only)
Lbrv vxv fbv 1e6
Cinv fbv injv 1
Vinv injv 0 DC 0 AC 0

.control
set num_threads=1
* 1. buffer
op
let vmid_dc_v = v(mid)
let vin_dc_v = v(in)
set s_vmid = "$&vmid_dc_v"
set s_vin = "$&vin_dc_v"
ac dec 50 1k 10g
let t = -v(mid)/v(rfo)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t0_db find tdb at=1e3
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
set wr_singlescale
set wr_vecnames
wrdata loop.dat t
echo "vin_dc_v = $s_vin"
echo "vmid_dc_v = $s_vmid"
echo "t0_db = $&t0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
* two poles: no -180 deg below 10 GHz, so the phase at 10 GHz stands in for a gain margin
meas ac ph_top find tph at=10e9
echo "ph_10g_deg = $&ph_top"
* 2. tuning follower from the attenuator (running) and from the wake tap, at vctrl 0.3, 0.9, 1.5 V
alter Vinj ac = 0
alter Vinf ac = 1
foreach vc 0.3 0.9 1.5
  alter Vcb dc = $vc
  alter Vat dc = $vc
  let vdivx = 0.35*$vc
  alter Vin dc = $&vdivx
  alter Vsel dc = 0
  ac dec 40 10 1g
  let t = -v(vvar)/v(fbk)
  wrdata vfol_run_{$vc}.dat t
  alter Vsel dc = 1
  ac dec 40 10 1g
  let t = -v(vvar)/v(fbk)
  wrdata vfol_wake_{$vc}.dat t
end
* 3. V-I converter
alter Vinf ac = 0
alter Vinv ac = 1
ac dec 40 10 1g
let t = -v(vxv)/v(fbv)
wrdata vi.dat t
.endc
.end

Kawvo block bench: buffer + divider supply current in power-down
* ----------------------------------------------------------------------------
* pd.sp: buffer and divider supply current in power-down
* ----------------------------------------------------------------------------
* tank nodes at 0.75 V through 290 Ohm (running level: both tank-side plates biased)
* current from a transient, 50-100 ns (a failed op would silently become one)
* tt as written; the row is judged at ff_hot (1.89 V, 85 C, passives low)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/buffer.spice
.include ../../spice/divider.spice

.param vdd=1.8
.param vcm=0.75
.param rs=290

Vddb vddb 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0
Vtk tk 0 {vcm}
Rtp tk tankp {rs}
Rtn tk tankn {rs}
Vpd pdsrc 0 {vdd}
Rpd pdsrc pd 1k

Xbuf vddb vss tankp tankn pd outp outn kawvo_buf
Xdiv vddd vss outp outn pd div4 kawvo_div
Clp outp 0 100f
Cwp outp 0 20f
Cln outn 0 100f
Cwn outn 0 20f
Cd4 div4 0 20f

.control
set num_threads=1
tran 0.1n 100n
meas tran ib_pd avg i(vddb) from=50n to=100n
meas tran id_pd avg i(vddd) from=50n to=100n
meas tran vop_pd find v(outp) at=100n
meas tran von_pd find v(outn) at=100n
meas tran vd4_pd find v(div4) at=100n
let ibuf_pd_ua = -ib_pd*1e6
let idiv_pd_ua = -id_pd*1e6
let ipd_ua = ibuf_pd_ua + idiv_pd_ua
echo "ibuf_pd_ua = $&ibuf_pd_ua"
echo "idiv_pd_ua = $&idiv_pd_ua"
echo "ipd_ua = $&ipd_ua"
echo "outp_pd_v = $&vop_pd"
echo "outn_pd_v = $&von_pd"
echo "div4_pd_v = $&vd4_pd"
.endc
.end

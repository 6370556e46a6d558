Kawvo block bench: output buffer into the TSPC divider (kawvo_buf + kawvo_div)
* ----------------------------------------------------------------------------
* buf_div.sp: output buffer into the TSPC divider
* ----------------------------------------------------------------------------
* tt, 1.8 V, 27 C as written; other corners by run_corner.sh (mk/blocks.mk)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../spice/buffer.spice
.include ../../spice/divider.spice

.param vdd=1.8
.param fin=400e6
.param amp=0.45
.param vcm=0.75
.param rs=290
.param tpd=5n
.param tstop=160n
.csparam vdd={vdd}
.csparam fin={fin}
.csparam tpd={tpd}
.csparam tstop={tstop}
.csparam rs={rs}

* supplies: separate sources for buffer and divider so each current is read apart
Vddb vddb 0 {vdd}
Vddd vddd 0 {vdd}
Vss vss 0 0

* differential tank drive through the tank's impedance (290 Ohm a side, the loaded tank)
Vtp srcp 0 DC {vcm} SIN({vcm} {amp} {fin}) AC 1
Vtn srcn 0 DC {vcm} SIN({vcm} {-amp} {fin})
Rtp srcp tankp {rs}
Rtn srcn tankn {rs}

* power-down control: a driver with 1 kOhm output resistance, 100 ps edge
Vpd pdsrc 0 PWL(0 {vdd} {tpd} {vdd} {tpd+100p} 0)
Rpd pdsrc pd 1k

Xbuf vddb vss tankp tankn pd outp outn kawvo_buf
Xdiv vddd vss outp outn pd div4 kawvo_div

* loads: 100 fF + 20 fF wire per buffer output; div4: 15 fF wire + 5 fF logic input
Clp outp 0 100f
Cwp outp 0 20f
Cln outn 0 100f
Cwn outn 0 20f
Cd4 div4 0 20f

.control
set num_threads=1
let vh = vdd/2
let tper = 1/fin

* ---- .ac at fin in the running state (pd low): capacitance per side ----
alter @vpd[pwl] = [ 0 0 1e-6 0 ]
op
let vin1_dc_v = v(xbuf.inp)
set s_vin1_dc_v = "$&vin1_dc_v"
ac lin 1 $&fin $&fin
let yp = (v(srcp) - v(tankp)) / rs / v(tankp)
let cin_p_ff = imag(yp) / (2*pi*fin) * 1e15
set s_cin_p_ff = "$&cin_p_ff"
* n side: a separate .ac with the drive moved to the n source
alter vtp ac = 0
alter vtn ac = 1
ac lin 1 $&fin $&fin
let yn = (v(srcn) - v(tankn)) / rs / v(tankn)
let cin_n_ff = imag(yn) / (2*pi*fin) * 1e15
set s_cin_n_ff = "$&cin_n_ff"
alter vtn ac = 0

* ---- transient from power-down ----
let tpd2 = tpd + 100p
alter @vpd[pwl] = [ 0 $&vdd $&tpd $&vdd $&tpd2 0 ]
tran 5p $&tstop 0 5p

* divide ratio: 4 div4 periods against 16 outp periods, both from 60 ns on
meas tran d4_r1 when v(div4)=$&vh rise=1 td=60n
meas tran d4_r5 when v(div4)=$&vh rise=5 td=60n
meas tran op_r1 when v(outp)=$&vh rise=1 td=60n
meas tran op_r17 when v(outp)=$&vh rise=17 td=60n
let div_ratio = ((d4_r5 - d4_r1)/4) / ((op_r17 - op_r1)/16)
set s_div_ratio = "$&div_ratio"

* supply currents over the last 16 input periods
let tw0 = tstop - 16*tper
meas tran ibuf_avg avg i(vddb) from=$&tw0 to=$&tstop
meas tran idiv_avg avg i(vddd) from=$&tw0 to=$&tstop
let ibuf_ma = -ibuf_avg*1e3
let idiv_ma = -idiv_avg*1e3
set s_ibuf_ma = "$&ibuf_ma"
set s_idiv_ma = "$&idiv_ma"

* ---- per-period figures on a uniform 5 ps grid ----
linearize v(outp) v(outn) v(xbuf.inp) v(xbuf.midp)
let dt = 5p
let nper = floor(tper/dt + 0.5)
let npts = length(v(outp))
* steady state: the last 16 periods
let i1 = npts - 1
let i0 = i1 - 16*nper + 1
let sp = v(outp)[i0,i1]
let sn = v(outn)[i0,i1]
let swing_p_v = vecmax(sp) - vecmin(sp)
let swing_n_v = vecmax(sn) - vecmin(sn)
let duty_p_pct = 100*mean(sp gt vh)
let duty_n_pct = 100*mean(sn gt vh)
let vin1_max_v = vecmax(v(xbuf.inp)[i0,i1])
* gate oxide (p side; n side is the same circuit): gate against source and drain
let gi = v(xbuf.inp)[i0,i1]
let gm = v(xbuf.midp)[i0,i1]
let ox1 = vecmax(abs(gi))
let ox2 = vecmax(abs(vdd - gi))
let ox3 = vecmax(abs(gi - gm))
let ox4 = vecmax(abs(gm))
let ox5 = vecmax(abs(vdd - gm))
let ox6 = vecmax(abs(gm - sp))
let vox_max_v = max(max(max(ox1, ox2), max(ox3, ox4)), max(ox5, ox6))

* start-up: first period after release with both outputs >= 1.2 V pp, 45-55 % duty
let k0 = floor(tpd/dt) + 1
let kk = k0
let buf_ns = -1
let buf_stay_ns = -1
let good_prev = 0
while kk + nper - 1 <= i1
  let a = v(outp)[kk, kk+nper-1]
  let b = v(outn)[kk, kk+nper-1]
  let sw_a = vecmax(a) - vecmin(a)
  let sw_b = vecmax(b) - vecmin(b)
  let du_a = 100*mean(a gt vh)
  let du_b = 100*mean(b gt vh)
  let ok = (sw_a ge 1.2) * (sw_b ge 1.2) * (du_a ge 45) * (du_a le 55) * (du_b ge 45) * (du_b le 55)
  if ok > 0.5
    if buf_ns < 0
      let buf_ns = ((kk + nper - 1)*dt - tpd)*1e9
    end
    if good_prev < 0.5
      let buf_stay_ns = ((kk + nper - 1)*dt - tpd)*1e9
    end
    let good_prev = 1
  else
    let good_prev = 0
    let buf_stay_ns = -1
  end
  let kk = kk + nper
end

echo "swing_p_v = $&swing_p_v"
echo "swing_n_v = $&swing_n_v"
echo "duty_p_pct = $&duty_p_pct"
echo "duty_n_pct = $&duty_n_pct"
echo "div_ratio = $s_div_ratio"
echo "ibuf_ma = $s_ibuf_ma"
echo "idiv_ma = $s_idiv_ma"
echo "cin_p_ff = $s_cin_p_ff"
echo "cin_n_ff = $s_cin_n_ff"
echo "buf_ns = $&buf_ns"
echo "buf_stay_ns = $&buf_stay_ns"
echo "vin1_dc_v = $s_vin1_dc_v"
echo "vin1_max_v = $&vin1_max_v"
echo "vox_max_v = $&vox_max_v"
.endc
.end

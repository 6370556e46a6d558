Kawvo loop bench: loop gain of the output buffer's self-bias loop, broken at Rf
* One side of kawvo_buf, built from the same pieces: kawvo_buf_ac (Cc and Rf, the one source
* of their sizes), kawvo_buf_inv1 (the self-biased inverter, running: pd low) loaded by
* kawvo_buf_inv2, which drives the divider-side load of the buffer output (100 fF + 20 fF of
* wire + about 5 fF of divider clock gates). The tank side of Cc sits at the tank's common
* mode (0.75 V) through the tank's 290 Ohm.
* The loop is broken where Rf leaves the inverter's output (node mid -> node rfo) by the
* textbook DC-closing fixture, which is a measurement fixture of this bench and no part of
* the IP: Lbrk (1 MH) closes the DC path so that the operating point is the closed loop's,
* Cinj (1 F) injects the AC test signal at rfo. Rf then no longer loads the inverter's
* output for AC: Rf (about 47 kOhm) is several times the inverter's output resistance at
* its trip point, so the error is a small shift of the output pole.
* Loop gain t = -v(mid)/v(rfo): positive real at low frequency (the inverter inverts),
* phase margin pm_deg = 180 + angle(t) at |t| = 1 (ugf_mhz). Also printed: t0_db (loop
* gain at 1 kHz), ph_10g_deg (angle(t) at 10 GHz).
* Writes loop.dat (frequency, real and imaginary t).
* Corner: tt, 1.8 V, 27 C as written.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* (temperature: set by the corner)
.include ../spice/buffer.spice

.param vdd=1.8
.param vcm=0.75
.param rs=290

Vdd vdd 0 {vdd}
Vss vss 0 0
* pd low (running), through a driver resistance
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

* tank side of Cc at the common mode through the tank's impedance
Vcm vcmsrc 0 {vcm}
Rtk vcmsrc tank {rs}

* the loop: Cc and Rf, first inverter, second inverter with its load
Xac tank in rfo vss kawvo_buf_ac
Xi1 vdd vss in mid pd kawvo_buf_inv1
Xi2 vdd vss mid out pd kawvo_buf_inv2
Cload out 0 125f

* loop-break fixture (bench only)
Lbrk mid rfo 1e6
Cinj rfo inj 1
Vinj inj 0 DC 0 AC 1

.control
set num_threads=1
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
* phase at the top of the sweep: with two poles the phase does not reach -180 deg below
* 10 GHz, so no gain margin is measured; the phase there is printed instead
meas ac ph_top find tph at=10e9
echo "ph_10g_deg = $&ph_top"
.endc
.end

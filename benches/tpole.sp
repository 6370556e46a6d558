Kawvo tpole bench: the tuning port's transfer to the varactor gates
* ----------------------------------------------------------------------------
* tpole.sp: tuning port pole, input current and capacitance
* ----------------------------------------------------------------------------
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
xcoil tankp tankn coil
.param vdd=1.8 code=8 vctrl=0.9
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 0
vvc vctrl_drv 0 dc {vctrl} ac 1
vc0 c0_drv 0 {vdd*(code-2*floor(code/2))}
vc1 c1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3_drv 0 {vdd*floor(code/8)}
.control
set num_threads=1
* the macro at its operating point, pd low and not oscillating: the port's small-signal path
op
let iin_na = -i(vvc)*1e9
print iin_na
ac dec 40 1k 100meg
let h = (v(xdut.xcore.gvp) + v(xdut.xcore.gvn))/(2*v(vctrl))
let hdb = db(h)
meas ac h0_db find hdb at=1e3
let h3 = h0_db - 3
meas ac pole_hz when hdb=h3 fall=1
let pole_khz = pole_hz/1e3
* flatness below the pole: peaking up to it, and any step below a quarter of it
meas ac hmax_db max hdb from=1e3 to=pole_hz
let qpole = pole_hz/4
meas ac hmin_db min hdb from=1e3 to=qpole
let peak_db = hmax_db - h0_db
let dip_db = h0_db - hmin_db
let gain_lf = 10^(h0_db/20)
print pole_khz gain_lf peak_db dip_db
* input capacitance at 100 kHz from the pin's current
let yin = -i(vvc)/v(vctrl)
let yim = imag(yin)
meas ac cin find yim at=1e5
let cin_pf = cin/(2*pi*1e5)*1e12
print cin_pf
set wr_singlescale
set wr_vecnames
wrdata tpole.dat hdb
.endc
.end

Kawvo pn bench: phase noise at 1 MHz offset, an ESTIMATE from .noise
* This is an estimate, not a periodic noise analysis (ngspice has none). The whole macro
* runs at code 8 and 0.9 V. (1) A transient gives the tank's frequency f0 and its peak
* differential amplitude A. (2) At the running DC point, with the coil replaced by a
* noiseless 1 Ohm across the tank, .noise gives the noise voltage across it; divided by
* 1 Ohm it is the differential noise current density i2 that the devices, resistors,
* bank and the coil's 754 Ohm put into the tank at f0. (3) The
* linear, time-invariant estimate L(df) = i2 * Gamma_rms^2 / (2 (C A)^2 (2 pi df)^2) with
* Gamma_rms^2 = 1/2 (a sinusoidal carrier) and C = 1 / ((2 pi f0)^2 x 20 nH).
* The estimate leaves out the cyclostationary weighting and the up-conversion of flicker
* noise. Row: phase_noise (stretch).
.include spice/kawvo.spice
.include benches/fixture.spice
* The coil of benches/coil.spice, as top-level elements so that the .noise run can put a
* noiseless 1 Ohm across the tank (rnz); the coil's 754 Ohm stays and makes its noise.
lcoil tankp tankn 20n
rcoil tankp tankn 754
.param vdd=1.8 code=8 vctrl=0.9
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vvc vctrl_drv 0 {vctrl}
vc0 c0_drv 0 {vdd*(code-2*floor(code/2))}
vc1 c1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3_drv 0 {vdd*floor(code/8)}
rnz tankp tankn 1e9 noisy=0
vnz nzin 0 dc 0 ac 1
rnzin nzin 0 1k noisy=0
.option sparse
.control
set num_threads=1
tran 25p 500n
meas tran tz1 when v(tankp)=v(tankn) rise=100
meas tran tz2 when v(tankp)=v(tankn) rise=130
let f0 = 30/(tz2-tz1)
meas tran vpk max v(tankp) from=400n to=500n
meas tran vmn min v(tankp) from=400n to=500n
let amp = vpk - vmn
set s_f0 = $&f0
set s_amp = $&amp
* .noise at the running point, the coil replaced by a noiseless 1 Ohm
alter @vpd[pwl] = [ 0 0 1n 0 ]
alter rnz = 1
let fn = f0
noise v(tankp,tankn) vnz lin 1 $&fn $&fn
let i2 = onoise_spectrum^2
let f0 = $s_f0
let amp = $s_amp
let cap = 1/((2*pi*f0)^2*20e-9)
let df = 1e6
let lin = i2*0.5/(2*(cap*amp)^2*(2*pi*df)^2)
let l1m_dbc = 10*log10(lin)
let f0_mhz = f0/1e6
let amp_v = amp
print f0_mhz amp_v l1m_dbc
.endc
.end

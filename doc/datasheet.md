# Kawvo datasheet (drawn core, extracted)

400 MHz differential LC VCO hard macro, SKY130, for the transmitter of an ASK radio.
Every figure here is from transistor-level simulation (ngspice 45, SKY130
`libs.tech/combined`): the core (kawvo_core with its tank) drawn and extracted
(capacitance only), the bias, buffer and divider as schematics with estimated wire loads.
Nothing here is measured silicon. The figures come from the CI run of commit f7474ac
(2026-12-25) unless a line names another run; the full table of rows is in README.md.

## Function

- Complementary cross-coupled core (NMOS pair DC-coupled, PMOS pair AC-coupled and
  replica-biased) with a PMOS tail of 1.5 mA behind a power-down header, on an off-core
  20 nH coil (Q 15).
- Tuning: three inversion-mode pfet_01v8 varactor slices a side on threshold-tracking
  taps (vctrl 0.3-1.5 V, KVCO positive), and a 4-bit binary MIM bank with NMOS switches
  (a code bit of 1 adds capacitance: frequency falls as the code rises).
- Wake-up: fast-start bias and a kick-start clamp on tankp that lets go about 30 ns after
  the tail conducts (a timer fed by a copy of a tail unit); no reliance on noise.
- Quiet tuning port: the varactor gate bias and the tail gate are low-passed once awake
  (vctrl to the gates -3 dB at 54-82 kHz), bypassed for the first 2.2-3.8 us after
  release. A PLL around the VCO sees this pole.
- Self-biased CMOS buffer per side, rail-to-rail into 100 fF; TSPC divide-by-four.
- Band search (rtl/kawvo_cal.sv): SAR from the MSB over 16-128 reference cycles of a
  10 MHz clock, then the nearer of C and C+1; aborts with error and the old code on a
  missing div_clk or on any power-down pulse.

## Pins

| pin | dir | what |
|---|---|---|
| vdd, vss | supply | 1.71-1.89 V |
| tankp, tankn | analog | the tank, to the coil |
| vctrl | in | tuning, 0.3-1.5 V; 3 MOhm to vss inside while running (0.5 uA at 1.5 V), 600 kOhm more for 2-4 us after release, open in power-down |
| iref | in | 10 uA from the system's reference, off in power-down |
| pd | in | power-down, active high |
| code0..code3 | in | band code (code3 the MSB), from kawvo_cal |
| outp, outn | out | buffer outputs, rail to rail |
| div4 | out | outp / 4, to kawvo_cal's div_clk |

## Main figures

Worst over the four locked corners unless a corner is named (CI run of f7474ac; core
extracted).

| figure | value | bench |
|---|---|---|
| VCO at code 8, 0.9 V | 393.7 MHz tt; 376.6 (ss_hot) to 411.6 (ff_hot) MHz | osc |
| divided output at code 8, 0.9 V | 98.4 MHz tt; 94.1-102.9 MHz over corners | osc |
| tank amplitude, code 8 | 1.02 (ss_hot) to 1.08 (ff_hot) V peak differential | osc |
| code 0 at 1.5 V / code 15 at 0.3 V, tt | 455.5 / 354.2 MHz | tune |
| coverage of 390-410 MHz, smallest inside margin | 6.9 MHz (ff_hot) | tune |
| KVCO linearity over 0.4-1.4 V | 7.4% tt; 12.7% worst (ss_cold) | kvco |
| wake-up to 90% of the settled envelope | 176 ns (ss_cold, code 15) | wake |
| wake-up to both outputs at 1.2 V pp and 45-55% | 178 ns (ss_cold, code 15) | wake |
| buffer swing / duty | at least 1.74 V pp / 48.1-51.2% | osc |
| duty over 10 mismatch samples, tt | 48.8-49.8% | osc |
| running power, tt | 3.23 mW (2.84-3.73 mW over corners and codes) | osc |
| power-down current at 85 C, every pin | 0.115 uA (ff_hot), 0.015 uA (tt) | pd |
| tail margin over V_SD,sat | at least 72.8 mV (ss_hot) | osc |
| buffer self-bias loop phase margin | at least 74 deg (ss_cold) | loop |
| vvar follower loop phase margin | at least 60.7 deg (ff_hot) | loop |
| largest gate-oxide voltage (tank, pair) | 1.92 V (ss_cold, off bank switch) | stress |
| band search, transistor run, 16 cycles | codes 7 (tt), 4 (ss_cold), 3 (ss_hot), 10 (ff_hot); margin at least 6.3 MHz | search |
| phase noise at 1 MHz, ESTIMATE from .noise | -127.6 (ff_hot) to -130.8 dBc/Hz | pn |
| core area (drawn) | 96,527 um2 | core.toml |

## Curves

The bands of every code at each corner (tune bench), the tuning curves at tt (kvco bench)
and a wake-up at tt (wake bench), all from the run named above, extracted core. Generated
by `python3 scripts/plot_datasheet.py RUN/spec` from that run's waveforms. Last, the drawn
core (layout/plot_core.py, `make layout-png`).

![bands](img/tune_bands.png)

![tuning](img/kvco.png)

![wake-up](img/wake.png)

![layout of kawvo_core](img/kawvo_core_layout.png)

## Limits of this cut

- The extraction counts met4 over met3 across each MIM's own area, which the capm plate
  shields in silicon; the fixed MIM was sized on the extraction, so silicon would run
  higher by up to about 3% (doc/failures.md item 25).
- The carrier moves by up to about 1 MHz over some 20 us after the wake-up bypass opens
  (doc/failures.md item 43); tune, kvco and the search's band runs measure the bypassed
  state.
- The vvar follower's phase margin is 57.9-59.5 deg at two crossings (signoff/pending).
- Phase noise is an estimate from .noise at the running DC point (linear, time-invariant,
  Gamma_rms^2 = 1/2) plus the gate node's baseband term, not a periodic noise analysis;
  it leaves out flicker up-conversion and the varactor taps' noise.
- Power-down current does not include kawvo_cal yet; the Verilog-A model and the logic's
  place-and-route are not built.

<!-- ----------------------------------------------------------------------------
     datasheet.md: Kawvo 400 MHz LC VCO macro, datasheet
     ---------------------------------------------------------------------------- -->

# Kawvo: 400 MHz differential LC VCO with band search, SKY130

Every figure is from simulation (ngspice 45, SKY130 `libs.tech/combined`; Icarus for the
logic); nothing is measured silicon. Unless a line names another run, figures come from the
CI run of commit a059316 (2026-12-25, fresh clone, `.ci/run`, doc/ci_time.md), whose
sign-off table is in README.md. In that run the core (kawvo_core with its tank) is drawn and extracted
(capacitance only); bias, buffer and divider are schematics with estimated wire loads.

## 1. Overview

- Complementary cross-coupled core on an off-core 20 nH coil (Q 15): NMOS pair DC-coupled,
  PMOS pair AC-coupled and replica-biased, PMOS tail of 1.5 mA behind a power-down header.
- Tuning: three inversion-mode pfet_01v8 varactor slices a side on threshold-tracking taps
  (vctrl 0.3-1.5 V, KVCO positive), and a 4-bit binary MIM bank with NMOS switches. A code
  bit of 1 adds capacitance, so frequency falls as the code rises; the band of a code is
  [f(0.3 V), f(1.5 V)].
- Wake-up: fast-start bias and a kick-start clamp on tankp, released by a timer fed from a
  copy of a tail unit about 30 ns after the tail conducts; no reliance on noise.
- Quiet tuning port: the varactor gate bias and the tail gate are low-passed once awake
  (vctrl to the gates -3 dB at 54-82 kHz over the corners) and bypassed for the first
  2.2-3.8 us after release. A PLL around the VCO sees this pole.
- Outputs: a self-biased CMOS buffer per side, rail to rail; TSPC divide-by-four on outp.
- Band search kawvo_cal (rtl/kawvo_cal.sv): successive approximation from the MSB, counting
  div4 over 16-128 cycles of a 10 MHz reference, then the nearer of codes C and C+1.

## 2. Pins

### 2.1 Macro kawvo (spice/kawvo.spice)

The macro's pins, in the order of its subcircuit line:

| pin | dir | level | function |
|---|---|---|---|
| vdd | supply | 1.71-1.89 V | supply of every block |
| vss | supply | 0 V | ground |
| tankp, tankn | analog | common mode about 0.55 V running, 0.76 V at rest (tt, one-corner runs); 1.02-1.08 V peak differential at code 8 | the tank; the coil connects across them, off the macro; held at vss in power-down |
| vctrl | in | 0.3-1.5 V | tuning, KVCO positive; 3 MOhm to vss while running (about 0.5 uA at 1.5 V, by design), 600 kOhm more for the first 2-4 us after release, open in power-down |
| iref | in | 10 uA sunk | bias reference; the system's source must be off in power-down (the pin then floats to the supply) |
| pd | in | CMOS, vdd | power-down, active high |
| code0..code3 | in | CMOS, vdd | bank code, code3 the MSB; 1 switches a capacitor in |
| outp, outn | out | rail to rail | buffered tank (outp follows tankp); outp drives the divider, outn its matched dummy; low in power-down |
| div4 | out | rail to rail | outp / 4, about 100 MHz, to kawvo_cal's div_clk; stopped and reset in power-down |

### 2.2 Band search kawvo_cal (rtl/kawvo_cal.sv)

The logic's ports; every input and output is a CMOS level at vdd.

| port | dir | function |
|---|---|---|
| clk_ref | in | 10 MHz reference clock |
| rst_n | in | reset, active low: asynchronous assert, release synchronised |
| pd | in | power-down, asynchronous; tie to the macro's pd |
| cal_start | in | start request, a level (section 5.3) |
| div_clk | in | the macro's div4 |
| win[1:0] | in | window of 16 << win reference cycles (16, 32, 64, 128); static |
| code[3:0] | out | bank code, to the macro's code3..code0 |
| busy | out | high during a search |
| done | out | high once a search has ended, with or without error, until the next start |
| error | out | with done: the search was aborted and code holds the code from before it |

## 3. Operating conditions

### 3.1 Supply, temperature, inputs

The conditions under which every figure of section 4 holds:

| quantity | value |
|---|---|
| supply vdd | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| coil, off the macro | 20 nH differential, 754 Ohm in parallel (Q 15 at 400 MHz), benches/coil.spice |
| vctrl | 0.3 to 1.5 V; KVCO judged over 0.4 to 1.4 V; held at 0.9 V by the system during a search |
| iref | 10 uA from the system's reference, off in power-down |
| clk_ref | 10 MHz |
| loads | each buffer output 100 fF beyond the divider or its dummy; div4 about 5 fF (the logic's input) |
| drivers in the benches | pd, vctrl and code pins each through 1 kOhm (edges 0.1-1 ns) |

### 3.2 Corners

The four locked corners (signoff/kawvo.limits.toml); passives are the res_high_po and MIM
corners. Power-down current is judged at 85 C at each of them, and mismatch by 10 seeded
samples at tt.

| corner | process | supply | temperature | passives | role |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal | typical |
| ss_cold | ss | 1.71 V | -40 C | high | headroom, start-up |
| ss_hot | ss | 1.71 V | 85 C | high | speed of buffer and divider |
| ff_hot | ff | 1.89 V | 85 C | low | leakage, highest frequency |

Six crossings outside CI (slow with passives low, fast at low supply, sf, fs) are recorded
in doc/crossings.md.

## 4. Electrical characteristics

Every locked row and the project's row gate_oxide: its limit, the worst figure over the
corners, where it fell, the netlist it comes from and the run that made it; running rows
first, then the band search, the model, wake-up and power-down.

| row | limit | worst | where | from | run |
|---|---|---|---|---|---|
| tune_cover: 390-410 MHz inside some code's band, 0.3-1.5 V (smallest inside margin) | >= 0 MHz | 6.885 MHz | ff_hot | extracted core, schematic bias/buffer/divider | CI a059316 |
| kvco_linearity: local KVCO against the band's mean, 0.4-1.4 V | <= 30 % | 12.66 % | ss_cold | extracted core, schematic bias/buffer/divider | CI a059316 |
| main_typical: div4 at code 8, 0.9 V | 96-104 MHz | 98.44 MHz | tt | extracted core, schematic bias/buffer/divider | CI a059316 |
| main_corners: div4 at code 8, 0.9 V | 88-112 MHz | 94.15 MHz | ss_hot | extracted core, schematic bias/buffer/divider | CI a059316 |
| buf_swing: each output into the divider + 100 fF, codes 0 and 15 | >= 1.2 V pp | 1.742 V | ss_hot code=15 | extracted core, schematic bias/buffer/divider | CI a059316 |
| buf_duty: each output, codes 0 and 15 | 45-55 % | 48.05 % | ff_hot code=0 | extracted core, schematic bias/buffer/divider | CI a059316 |
| buf_duty_mismatch: 10 seeded samples at tt | 45-55 % | 48.84 % | tt sample 6 | extracted core, schematic bias/buffer/divider | CI a059316 |
| div_ratio: div4 period over outp period | 3.99-4.01 | 4.000 | ss_hot code=0 | extracted core, schematic bias/buffer/divider | CI a059316 |
| run_power: code 8, 0.9 V | <= 6.5 mW | 3.228 mW | tt | extracted core, schematic bias/buffer/divider | CI a059316 |
| tail_saturation: tail V_SD over V_SD,sat while running | >= 0 mV | 72.81 mV | ss_hot | extracted core, schematic bias/buffer/divider | CI a059316 |
| gate_oxide (project's row): slices, off bank switches, pair; code 0, 0.3 V | <= 1.98 V | 1.919 V | ss_cold | extracted core, schematic bias/buffer/divider | CI a059316 |
| buf_loop_pm: buffer self-bias loop | >= 60 deg | 74.35 deg | ss_cold | schematic buffer (loop bench) | CI a059316 |
| vvar_loop_pm: varactor gate-bias follower with its load | >= 60 deg | 63.98 deg | ff_hot | schematic bias and tank (loop bench) | CI a059316 |
| phase_noise (stretch): 1 MHz offset, ESTIMATE from .noise | <= -125 dBc/Hz | -127.6 dBc/Hz | ff_hot | extracted core, schematic bias/buffer/divider | CI a059316 |
| search_band: 400 MHz inside the chosen code's band, 16-cycle search | >= 0 MHz | 6.267 MHz | ss_hot | extracted core, schematic bias/buffer/divider; logic RTL in d_cosim | CI a059316 |
| logic_bench: failed checks of the self-checking bench | 0 | 0 | tt | RTL, Icarus | CI a059316 |
| logic_reset: output bits unknown after reset | 0 | 0 | tt | RTL, Icarus | CI a059316 |
| logic_setup: worst setup slack, slow and fast, 5 % derate | >= 0 ns | 0.678 ns | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty | routed logic, sky130_fd_sc_hd (ORFS) | CI a059316 |
| logic_hold: worst hold slack, slow and fast, 5 % derate | >= 0 ns | 0.239 ns | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty | routed logic, sky130_fd_sc_hd (ORFS) | CI a059316 |
| logic_route: routing, antenna and DRC violations | 0 | 0 | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty | routed logic, sky130_fd_sc_hd (ORFS) | CI a059316 |
| model_match: model against transistors, code 8, 0.9 V | <= 1 % | 0.237 % | ss_cold | Verilog-A model against the extracted core, schematic bias/buffer/divider | CI a059316 |
| cal_model: model, 128-cycle search, distance from 400 MHz at 0.9 V | <= 4 MHz | 2.033 MHz | ss_hot | Verilog-A model; logic RTL in d_cosim | CI a059316 |
| wake_t90: release to the envelope staying >= 90 % of settled, codes 0 and 15 | <= 1000 ns | 175.8 ns | ss_cold code=15 | extracted core, schematic bias/buffer/divider | CI a059316 |
| buf_startup: release to both outputs 1.2 V pp at 45-55 % | <= 1000 ns | 177.6 ns | ss_cold code=15 | extracted core, schematic bias/buffer/divider | CI a059316 |
| pd_current: every pin of the macro and kawvo_cal in power-down, 85 C, clk_ref running | <= 1 uA | 0.223 uA | ff_hot temp=85 | extracted core, schematic bias/buffer/divider, logic as kit-cell transistors | CI a059316 |

The core alone (signoff/core.toml, same run): tank frequency at code 8 and 0.9 V within
352-448 MHz, 378.1 MHz worst (ss_cold); DRC 0 errors in Magic and KLayout, LVS matched.

### 4.1 Typical and spread figures (no row)

Figures printed by the same benches in the same run, for design-in:

| figure | value | bench |
|---|---|---|
| VCO at code 8, 0.9 V | tt 393.7, ss_cold 377.6, ss_hot 376.6, ff_hot 411.6 MHz | osc |
| VCO at 0.9 V, tt | code 0 441.8 MHz, code 15 362.3 MHz | osc |
| band ends at tt | code 0 at 1.5 V 455.5 MHz, code 15 at 0.3 V 354.2 MHz | tune |
| tank amplitude at code 8 | 1.02 (ss_hot) to 1.08 V (ff_hot) peak differential | osc |
| KVCO linearity per corner | tt 7.4, ss_cold 12.7, ss_hot 6.9, ff_hot 9.3 % | kvco |
| running power, code 8 | ss_cold 2.87, ss_hot 3.04, ff_hot 3.69 mW | osc |
| tail margin at tt, code 8 | 148.2 mV | osc |
| phase noise at tt, ESTIMATE | tank term -136.9, baseband term -129.9, sum -129.1 dBc/Hz | pn |
| buffer loop / vvar follower phase margin, best corner | 95.0 deg / 72.2 deg | loop |
| core area, drawn | 96,527 um2 | signoff/core.toml |

## 5. Band search (kawvo_cal)

### 5.1 Function

With vctrl held at 0.9 V, the search sets the bank code so that the VCO runs nearest
400 MHz. Each trial code is settled for 4 reference cycles (400 ns), then div_clk is counted
over a window of W = 16 << win reference cycles against a target T = 10 W (VCO/4 against
10 MHz). From code 1000, a trial bit is kept when the count is above T (still too fast).
With C the SAR result, C and C+1 are counted over one window each into the same counter,
and C+1 is kept only when strictly nearer: cnt(C) + cnt(C+1) > 2T. The final step also
covers a SAR that ends at 0000; C = 15 ends the search without it.

### 5.2 Timing

The times below are counted from the states of rtl/kawvo_cal.sv (per window: 4 cycles of
settle, W cycles counting, 3 to see the gate closed in the div_clk domain, 1 to decide) at
clk_ref = 10 MHz, and agree with an Icarus run of rtl/kawvo_cal.sv on a constant div_clk
outside the repository; no CI bench prints them. One count is 4 x 10 MHz / W at the VCO.

| win | W (cycles) | window | one count at the VCO | busy, 6 windows | busy, C = 15 (4 windows) |
|---|---|---|---|---|---|
| 0 | 16 | 1.6 us | 2.5 MHz | 14.5 us | 9.7 us |
| 1 | 32 | 3.2 us | 1.25 MHz | 24.1 us | 16.1 us |
| 2 | 64 | 6.4 us | 0.625 MHz | 43.3 us | 28.9 us |
| 3 | 128 | 12.8 us | 0.3125 MHz | 81.7 us | 54.5 us |

- busy rises 2-3 reference cycles after cal_start; code is final one cycle before busy
  falls. The product uses win = 3, the transistor run win = 0.
- Pick: the chosen code's distance from 400 MHz exceeds the best code's by less than two
  counts, and the chosen code is at most one from the best (the acceptance of
  tests/rtl/tb_kawvo_cal.sv, whose VCO holds div_clk still for 300 ns after a code change).
- Transistor run (search bench, win = 0; pd released at 2 ns, cal_start raised at 600 ns):
  codes 7 (tt), 4 (ss_cold), 3 (ss_hot), 10 (ff_hot); 400 MHz inside the chosen band by
  6.27 MHz or more.

### 5.3 Interface rules

- cal_start is a level. A search starts when it is seen high while idle; a pulse of one
  clk_ref period or more is always taken, a shorter one may be lost but is never taken
  late. It must be seen low again before the next start.
- busy is high during a search. code, done and error are valid while busy is low.
- done stays high from the end of a search until the next accepted start.
- win is static: change it only while busy is low.
- rst_n: asynchronous assert, release synchronised to the gated clock. Reset gives code
  0000, busy 0, done 0, error 0. The logic then clears its reset event over a few reference
  cycles; a start raised meanwhile is refused until it goes low (search bench: reset
  released at 20 ns, a start before 550 ns refused; doc/failures.md item 42).
- Start the search after wake-up (section 6) with vctrl at 0.9 V.

### 5.4 Registers, clocks and crossings

- 50 flip-flops (Yosys synth, as `make rtl-lint` counts them): 36 on gclk, among them 8
  synchroniser flops and pd_flag; 14 on div_clk (the 12-bit counter, saturating at 4095,
  and the gate's synchroniser). One clock gate, the kit's sky130_fd_sc_hd__dlclkp_1.
- gclk: clk_ref through the clock gate, open only while there is work (a search, a
  request, a pending pd or reset event) and closed whenever pd is high.
- Crossings: the count gate into div_clk (2 flops); the gate as div_clk sees it back into
  gclk (2 flops, the handshake); the counter clear, a gclk flop used as the counter's
  asynchronous clear and released while the gate is closed; the 12-bit count, read in gclk
  only once the gate is seen closed and one more cycle has passed, so it never crosses
  while it changes. rst_n, pd and cal_start enter through synchronisers.

### 5.5 Power-down and error cases

Each case ends with busy 0, done 1, error 1 and code back at its value before the search:

| case | detection |
|---|---|
| no div_clk | the gate is never seen open in the div_clk domain during a window |
| div_clk stops within a window | the gate is not seen closed within 4 reference cycles (any div_clk above 10 MHz passes) |
| pd during a search, however short | an asynchronously set flag: the outputs show the abort at once; the registers take the same values once the clock runs again after pd falls |

A cal_start raised in power-down, or still high when power-down ends, is ignored until it
has gone low. Residual hazard: a pd edge inside the clock gate's setup window on the very
edge that reloads the old code.

## 6. Power-down and wake-up

### 6.1 Power-down

With pd high the tail header is off, the kick-start clamp holds the tank at vss, the bias
mirror's diode gate is held at vss, the tap ladder's and control divider's feet open, the
iref pin's path opens, the buffer outputs sit low with no static path, and the divider's
stages are cut from the supply and reset. kawvo_cal stops clk_ref at its clock gate. The
system's reference must be off.

Current into every pin at 85 C, the macro and kawvo_cal together (pd bench: the logic as
kit-cell transistors, clk_ref running at 10 MHz, codes 0000 and 1111 held by the logic; the
worse code; each column its worse code; CI run of a059316):

| corner | macro (uA) | logic (uA) | every pin (uA) |
|---|---|---|---|
| tt | 0.0150 | 0.0783 | 0.0933 |
| ss_cold | 0.0021 | 0.0702 | 0.0723 |
| ss_hot | 0.0021 | 0.0702 | 0.0723 |
| ff_hot | 0.1155 | 0.1090 | 0.2226 |

By block at ff_hot, control 1.5 V, codes 0 / 15 (benches/blocks/pd_split.sp, doc/failures.md
item 39; macro alone): core 0.081 uA, bias 0.004 / 0.017 uA, buffer 0.019 uA; divider, iref
and vctrl pins under 0.0001 uA each. Of the logic's 0.109 uA at ff_hot, 0.030 uA remains
with clk_ref stopped (a one-corner run): the rest is clk_ref toggling the clock gate's
input. The plan budgets the macro 0.4 uA and the logic 0.6 uA of the 1 uA.

### 6.2 Wake-up

On pd falling (the system's reference turning on with it): the fast-start path charges the
tail gate, the kick-start clamp lets go about 30 ns after the tail conducts and leaves a
differential kick that starts the carrier, and the buffer's self-bias settles. The wake
bench starts powered down with no seed; its figures in the CI run of f7474ac, times from
release:

| corner, code | first gain (ns) | envelope at 90 % (ns) | outputs good (ns) | settled amplitude (V peak) |
|---|---|---|---|---|
| tt, 0 / 15 | 24.8 / 1.0 | 45.5 / 58.4 | 41.3 / 45.9 | 1.18 / 1.02 |
| ss_cold, 0 / 15 | 38.2 / 55.2 | 133.9 / 176.1 | 139.6 / 177.6 | 1.16 / 0.99 |
| ss_hot, 0 / 15 | 28.6 / 1.1 | 52.7 / 76.7 | 50.8 / 58.3 | 1.19 / 0.94 |
| ff_hot, 0 / 15 | 16.3 / 15.8 | 30.3 / 36.4 | 32.2 / 33.7 | 1.17 / 1.04 |

For the first 2.2-3.8 us after release the gate-bias and tail-gate filters are bypassed and
a 600 kOhm wake divider loads vctrl; then the tuning port's 54-82 kHz pole takes over. When
the bypass opens the carrier moves by up to about 1 MHz over some 20 us (section 9).

## 7. Verilog-A model (model/kawvo_vco.va)

The model is the tank port of the macro with its coil, for system and PLL simulation
(OpenVAF, continuous time, no events). With v = V(tankp, tankn), i_L the coil's current
and b0..b3 the code bits (a smooth step at vdd/2 on each code pin):

    L di_L/dt = v
    C(code, vctrl) = cfix + b0 cb0 + b1 cb1 + b2 cb2 + b3 cb3
                     + cv1 d + cv2 d^2 + cv3 d^3 + dcls,        d = vctrl - 0.9 V
    i(tankp -> tankn) = C dv/dt + i_L + (gl + gc) v - isat tanh(v / vlim)
    out = vdd/2 (1 + tanh(v / 5 mV))              (the buffer, for the divider's model)

C dv/dt rather than d(Cv)/dt: a code or control step moves no charge. L and gc are the
coil's (20 nH, 1/754 S, read from benches/coil.spice); gl is the rest of the tank's loss at
the running amplitude and isat tanh(v / vlim) the pair's negative conductance.

### 7.1 Fit

The model bench (scripts/model_bench.py, fits in model/fit.py) takes the parameters at each
corner from block simulations of the whole macro (extracted core, schematic bias, buffer
and divider) in the same run, never from the oscillation that the model is compared with:

| parameters | simulation | what it sees |
|---|---|---|
| cfix, cb0..cb3 | .ac admittance of the tank port, coil removed, pd low, codes 0-15 at 0.9 V, 400 MHz | the small-signal C per code, pair, buffer and wiring included |
| cv1, cv2, cv3 | the same at code 8, control 0.3-1.5 V | the varactors' C(vctrl) |
| vlim | DC sweep of the tank port, -1.2 to 1.2 V, code 8 | the shape of the DC-coupled NMOS pair's tanh |
| dcls | tank port driven at 0.8 and 1.2 V peak after a wake-up like the benches', C at the amplitude where the drive's conductance equals -gc | the large-signal C at the running amplitude, less the .ac C |
| gl, isat | the conductances of those two driven runs | the loss and the pair's strength at 400 MHz |

The PMOS pair's gates are AC-coupled (2 pF, 10 kOhm), so the DC sweep sees the NMOS pair
alone (isat about 0.65 mA); the tanh's strength comes from the driven runs (about 1.8 mA).
The model's small-signal conductance (gl + gc - isat/vlim) is therefore about twice the
.ac figure: it sets the model's start-up growth, not its frequency or amplitude. A fit
taken at the DC operating point instead of after a wake-up ran 1.6 % slow
(doc/failures.md items 45 and 46).

### 7.2 Fitted values

The model bench of the CI run of a059316 fitted these values and printed these figures
(every one also printed with its source simulation in the bench's log):

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cfix (pF) | 6.598 | 7.126 | 7.136 | 6.072 |
| cb0, cb1, cb2, cb3 (pF) | 0.215, 0.430, 0.861, 1.721 | 0.242, 0.485, 0.970, 1.940 | 0.241, 0.483, 0.966, 1.932 | 0.189, 0.379, 0.758, 1.517 |
| cv1 (pF/V), cv2 (pF/V^2), cv3 (pF/V^3) | -0.983, -0.069, 0.311 | -1.221, -0.024, 0.519 | -0.914, -0.035, 0.257 | -0.822, -0.079, 0.207 |
| dcls (pF) | -0.134 | -0.161 | -0.123 | -0.102 |
| gl (mS) | 0.799 | 0.797 | 0.923 | 0.780 |
| isat (mA) | 1.772 | 1.718 | 1.793 | 1.778 |
| vlim (V) | 0.1371 | 0.1195 | 0.1633 | 0.1506 |
| running amplitude, driven (V peak) | 1.089 | 1.062 | 1.042 | 1.098 |
| transistors: f (MHz), amplitude (V peak) | 393.742, 1.073 | 377.646, 1.047 | 376.598, 1.021 | 411.554, 1.082 |
| model: f (MHz), amplitude (V peak) | 392.929, 1.054 | 376.752, 1.024 | 375.913, 1.004 | 410.829, 1.066 |
| model_match err_pct (%) | 0.207 | 0.237 | 0.182 | 0.176 |
| model search: code, f at 0.9 V (MHz) | 7, 398.188 | 4, 399.061 | 4, 397.967 | 10, 400.823 |
| cal_ferr_mhz (MHz) | 1.812 | 0.939 | 2.033 | 0.823 |

## 8. Curves

Made by `python3 scripts/plot_datasheet.py RUN/spec` (`make datasheet-plots`) from the
waveforms of the CI run of a059316 (extracted core, schematic bias/buffer/divider).

Every code's band, control 0.3 to 1.5 V, at each corner (tune bench; grey: 390-410 MHz):

![bands](img/tune_bands.png)

Frequency against vctrl at codes 0, 8 and 15, tt (kvco bench):

![tuning](img/kvco.png)

Tank and outp after power-down release at tt, code 0 (wake bench):

![wake-up](img/wake.png)

The model against the transistors at code 8 and 0.9 V, each corner (model bench): the
differential tank voltage over the last 10 ns of each run, with each run's frequency:

![model against transistors](img/model_vs_transistor.png)

The drawn core (layout/plot_core.py, `make layout-png`, from the same tree):

![layout of kawvo_core](img/kawvo_core_layout.png)

## 9. Limits of this cut and known issues

- The logic's power-down share comes from the kit's SPICE cells, whose leakage is 30-50
  times below the kit's Liberty tables (dfrtp_1: 0.56 nA in SPICE at ff, 100 C, 1.95 V
  against 18 nA in sky130_fd_sc_hd__ff_100C_1v95; one-cell runs). At the Liberty's
  figures the logic's 50 flip-flops alone would draw about 0.9 uA at that corner, beyond
  the locked corners' 1.89 V and 85 C; the row is judged on the SPICE cells.
- The model is a frequency model: its small-signal conductance is about twice the macro's
  (its growth at start-up is faster), its C(vctrl) is one cubic fitted at code 8, and it
  has no carrier drift after the wake-up bypass (section 7; doc/model_records.md).
- The carrier moves by up to about 1 MHz over some 20 us after the wake-up bypass opens
  (doc/failures.md item 43); tune, kvco and the search's band runs measure the bypassed
  state, and a search (14.5 us at 16 cycles, 82 us at 128) outlasts the bypass.
- Magic's extraction counts met4 over met3 across each MIM's own area, which the capm plate
  shields in silicon; the fixed MIM was sized on the extraction, so silicon would run higher
  by up to about 3 % (doc/failures.md item 25).
- Phase noise is an estimate from .noise at the running point (Gamma_rms^2 = 1/2) plus the
  gate node's baseband term, not a periodic noise analysis; it leaves out flicker
  up-conversion and the varactor taps' noise.
- Each band's reach about 0.9 V (`make reach`) and the varactor C-V (`make review-runs`)
  were not run again on the drawn core.

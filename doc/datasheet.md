<!-- ----------------------------------------------------------------------------
     datasheet.md: Kawvo 400 MHz LC VCO macro, datasheet
     ---------------------------------------------------------------------------- -->

# Kawvo: 400 MHz differential LC VCO with band search, SKY130

Every figure is from simulation (ngspice 45, SKY130 `libs.tech/combined`; Icarus for the
logic); nothing is measured silicon. Unless a line names another run, figures come from the
CI run of commit ce83cd9 (2026-12-26, fresh clone, `.ci/run`, doc/ci_time.md), whose
circuit is the one that ships. In that run the core (kawvo_core with its tank), the buffer
and the divider are drawn and extracted (capacitance only); the bias is a schematic.

## 1. Overview

- Complementary cross-coupled core on an off-core 20 nH coil (Q 15): NMOS pair DC-coupled,
  PMOS pair AC-coupled and replica-biased, PMOS tail of 1.5 mA behind a power-down header.
- Tuning: three inversion-mode pfet_01v8 varactor slices a side on threshold-tracking taps
  (vctrl 0.3-1.5 V, KVCO positive), and a 4-bit binary MIM bank with NMOS switches. A code
  bit of 1 adds capacitance, so frequency falls as the code rises; the band of a code is
  [f(0.3 V), f(1.5 V)].
- Wake-up: fast-start bias and a kick-start clamp on tankp, released by a timer fed from a
  copy of a tail unit about 30 ns after the tail conducts; no reliance on noise.
- Fast, quiet tuning port: a compensated attenuator (0.35, flat from DC up) and a
  low-noise follower drive the varactor gates directly, -3 dB at 2.1-3.1 MHz over the
  corners. The tail gate is low-passed once awake and bypassed for the first 0.3-0.5 us
  after every release, however short the power-down (section 6.4).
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
| tankp, tankn | analog | tank swing | the tank; the coil connects across them, off the macro; held at vss in power-down |
| vctrl | in | 0.3-1.5 V | tuning, KVCO positive; 30 MOhm and about 3 pF to vss while running (30 nA at 0.9 V); the wake divider, about 20 kOhm, for the 0.3-0.5 us bypass after each release (43 uA at 0.9 V, 72 uA at 1.5 V, tt); open in power-down (section 6.4) |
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

Every locked row and the project's rows: its limit, the worst figure over the corners,
where it fell, the netlist it comes from and the run that made it; running rows first,
then the band search, the model, wake-up and power-down. The figures were read from the
run's folders while its last benches were still running. A row that had not been read
then gives one-corner runs (`signoff sim`) of the same circuit and says so.

| row | limit | worst | where | from | run |
|---|---|---|---|---|---|
| tune_cover: 390-410 MHz inside some code's band, 0.3-1.5 V (smallest inside margin) | >= 0 MHz | 6.667 MHz | ss_hot | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| kvco_linearity: local KVCO against the band's mean, 0.4-1.4 V | <= 30 % | 13.14 % | ss_cold | extracted core, buffer, divider; schematic bias | CI ce83cd9, control stepped live; 12.79 % with the kvco bench of 9dc03ed (one-corner run) |
| main_typical: div4 at code 8, 0.9 V | 96-104 MHz | 98.31 MHz | tt | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| main_corners: div4 at code 8, 0.9 V | 88-112 MHz | 93.84 MHz | ss_hot | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| buf_swing: each output into the divider + 100 fF, codes 0 and 15 | >= 1.2 V pp | 1.756 V | ss_hot code=15 | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| buf_duty: each output, codes 0 and 15 | 45-55 % | 48.06 % | ff_hot code=0 | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| buf_duty_mismatch: 10 seeded samples at tt | 45-55 % | not read | tt | extracted core, buffer, divider; schematic bias | CI ce83cd9, not read from it |
| div_ratio: div4 period over outp period | 3.99-4.01 | 4.000 | every corner | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| run_power: code 8, 0.9 V | <= 6.5 mW | 4.206 mW | tt | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| tail_saturation: tail V_SD over V_SD,sat while running | >= 0 mV | 66.53 mV | ss_hot | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| gate_oxide (project's row): slices, off bank switches, pair; code 0, 0.3 V | <= 1.98 V | 1.890 V | ss_cold | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| buf_loop_pm: buffer self-bias loop | >= 60 deg | 74.35 deg | ss_cold | schematic buffer (loop bench) | CI ce83cd9 |
| vvar_loop_pm: tuning follower with its load | >= 60 deg | 83.31 deg | ss_cold | schematic bias and tank (loop bench) | CI ce83cd9 |
| tuning_pole (project's row): tuning port's -3 dB frequency, code 8, 0.9 V | >= 1000 kHz | 2087 kHz | ss_hot | extracted core, buffer, divider; schematic bias (.ac) | CI ce83cd9 |
| phase_noise (stretch): 1 MHz offset, ESTIMATE from .noise with every term | <= -125 dBc/Hz | -125.49 dBc/Hz | ff_hot | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| search_band: 400 MHz inside the chosen code's band, 16-cycle search | >= 0 MHz | 7.087 MHz | ff_hot | extracted core, buffer, divider; schematic bias; logic RTL in d_cosim | CI ce83cd9 |
| logic_bench: failed checks of the self-checking bench | 0 | 0 | tt | RTL, Icarus | CI ce83cd9 |
| logic_reset: output bits unknown after reset | 0 | 0 | tt | RTL, Icarus | CI ce83cd9 |
| logic_setup: worst setup slack, slow and fast, 5 % derate | >= 0 ns | 0.678 ns | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty | routed logic, sky130_fd_sc_hd (ORFS) | CI ce83cd9 |
| logic_hold: worst hold slack, slow and fast, 5 % derate | >= 0 ns | 0.239 ns | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty | routed logic, sky130_fd_sc_hd (ORFS) | CI ce83cd9 |
| logic_route: routing, antenna and DRC violations | 0 | 0 | slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty | routed logic, sky130_fd_sc_hd (ORFS) | CI ce83cd9 |
| model_match: model against transistors, code 8, 0.9 V | <= 1 % | 0.242 % | ss_cold | Verilog-A model against the extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| cal_model: model, 128-cycle search, distance from 400 MHz at 0.9 V | <= 4 MHz | 3.108 MHz | ss_cold | Verilog-A model; logic RTL in d_cosim | CI ce83cd9 |
| model_band_ends (project's row): model against its own transistor runs, code 0 at 1.5 V and code 15 at 0.3 V | <= 1 % | 0.270 % | ss_hot | Verilog-A model against the extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| model_reach (project's row): 400 MHz inside the span of the model's codes at 0.9 V, from its .ac fit | >= 0 MHz | 18.73 MHz | ss_cold | Verilog-A model, fitted on the extracted core; schematic bias | one-corner runs; 35.95 MHz at tt in CI ce83cd9 |
| wake_t90: release to the envelope staying >= 90 % of settled, codes 0 and 15 | <= 1000 ns | 222.2 ns | ss_cold code=15 | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| buf_startup: release to both outputs 1.2 V pp at 45-55 % | <= 1000 ns | 224.8 ns | ss_cold code=15 | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| pd_current: every pin of the macro and kawvo_cal in power-down, 85 C, clk_ref running | <= 1 uA | 0.214 uA | ff_hot temp=85 | extracted core, buffer, divider; schematic bias, logic as kit-cell transistors | CI ce83cd9 |
| wake_frequency (project's row): carrier from its settled value from 1 us after release, full power-down and pd pulses of 20 ns, 300 ns, 1 us | <= 0.25 MHz | 0.0106 MHz | ss_hot | extracted core, buffer, divider; schematic bias | CI ce83cd9 |
| code_settle (project's row): carrier 400 ns after a live step 1000 to 0111 and back | <= 0.25 MHz | 0.0955 MHz | ss_cold | extracted core, buffer, divider; schematic bias | CI ce83cd9 at tt, ss_cold and ss_hot; ff_hot not read |

The core alone (signoff/core.toml) ended SIGNOFF PASS in the same run: the tank's
frequency at code 8 and 0.9 V within 352-448 MHz at tt, ss_cold and ff_hot, DRC 0 errors in
Magic and KLayout, LVS matched. Its frequencies were not read from that run.

The buffer and the divider are drawn too, and signoff/kawvo.toml simulates their
extractions. Each also has its own configuration (signoff/buf.toml, signoff/div.toml) whose
rows run on that block's extraction alone. The buffer bench drives tankp and tankn from
400 MHz sines of 0.9 V peak differential through about 290 Ohm a side in res_high_po;
each output drives the divider's clock input or its dummy (schematic) and 100 fF. The
divider bench clocks the extracted divider from the buffer's schematic with the same drive
at 480 MHz. Both ended SIGNOFF PASS in the CI run of ce83cd9 (DRC 0 errors in Magic and
KLayout, LVS matched). The two blocks, their layouts, benches and configurations are
unchanged since the CI run of dab3c46, which gave these figures:

| row | limit | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| buf_swing: each output's peak-to-peak swing | >= 1.2 V | 1.849 V | 1.784 V | 1.921 V | extracted buffer, schematic divider |
| buf_duty: each output's duty cycle | 45-55 % | 48.98 % | 49.10 % | 48.44 % | extracted buffer, schematic divider |
| div_ratio: clock period over div4 period at 480 MHz | 3.99-4.01 | 4.000 | 4.000 | 4.000 | extracted divider, schematic buffer |

On the schematics at tt the same benches give 1.836 V, 49.39 % and 4.000 (`signoff sim
--schematic`). The drawn buffer covers 2,736 um2 and the divider 2,670 um2, guard rings
included.

### 4.1 Phase noise, an estimate

The pn bench estimates the phase noise at 1 MHz from .noise at the running bias point (not
a periodic noise analysis): the tank's term, and the baseband terms of the gates' common
mode, each tap and the tail gate, each through the carrier's measured sensitivity to that
node. The total sums the baseband nodes together, with their correlation. Each term in
dBc/Hz (CI run of ce83cd9, extracted core, buffer and divider, schematic bias):

| corner | tank | gates (tuning path) | tap 1 | tap 2 | tap 3 | tail gate | total |
|---|---|---|---|---|---|---|---|
| tt | -137.0 | -129.1 | -140.4 | -138.1 | -136.9 | -161.9 | -126.9 |
| ss_cold | -138.4 | -130.4 | -142.6 | -138.5 | -137.6 | -154.5 | -128.0 |
| ss_hot | -136.9 | -129.4 | -139.7 | -137.3 | -134.9 | -148.6 | -126.6 |
| ff_hot | -135.6 | -127.9 | -139.5 | -135.9 | -134.9 | -154.5 | -125.5 |

The tuning path dominates. Of its 9.9 nV/rtHz at the gates at tt, the tank's own 2.25 kOhm
gate resistors give 4.5 and the tuning follower most of the rest (doc/failures.md item 63).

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
  400 MHz inside the chosen band by 7.087 MHz or more (ff_hot); each trial's carrier
  0.085-0.144 MHz above a settled run of the same code.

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
- Start the search after a pd release and its wake-up, with vctrl at 0.9 V; at power-on,
  pd is held high through the supply ramp (section 6.2).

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
mirror's diode gate is held at vss, the tap ladder's and control attenuator's feet open, the
iref pin's path opens, the buffer outputs sit low with no static path, and the divider's
stages are cut from the supply and reset. kawvo_cal stops clk_ref at its clock gate. The
system's reference must be off.

Current into every pin at 85 C, the macro and kawvo_cal together (pd bench: the logic as
kit-cell transistors, clk_ref running at 10 MHz, codes 0000 and 1111 held by the logic, the
worse code taken), is 0.214 uA at ff_hot, the worst corner. The other corners and the split
between macro and logic were not read from the run. The plan budgets the macro 0.4 uA and
the logic 0.6 uA of the 1 uA.

### 6.2 Wake-up

On pd falling (the system's reference turning on with it): the fast-start path charges the
tail gate, the kick-start clamp lets go about 30 ns after the tail conducts and leaves a
differential kick that starts the carrier, and the buffer's self-bias settles. The wake
bench starts powered down with no seed, at codes 0 and 15 and control 0.9 V. The slowest
case is ss_cold at code 15: the envelope stays at 90 % of its settled value or more from
222.2 ns after release (wake_t90), and both outputs swing 1.2 V pp at 45-55 % duty from
224.8 ns (buf_startup). The other cases were not read from the run.

For the first 0.3-0.5 us after release (byp) the tail gate's filter is bypassed and the
wake divider is tapped onto the control attenuator's output. The tap holds it against the
kick of the tuning follower's input pair as the bias comes up, and the control pin carries
the divider's current meanwhile (section 6.4). The bypass timer's capacitor is charged
within about 10 ns of pd rising, so a power-down pulse of any length restarts the full
bypass (section 6.3).

Hold pd high while vdd ramps, and release it once vdd is within 1.71-1.89 V. The bypass
timer's capacitor is charged only in power-down. With pd low through the ramp the bypass
never acts and the tail gate settles only through its filter, so the wake-up figures, and a
search started after them, hold only from a pd release. No bench ramps the supply; each
starts in power-down.

### 6.3 Carrier after a release and after a code step

Every release restarts the bypass for its full 0.3-0.5 us, and from 1 us after release the
carrier stays within 0.011 MHz of its settled frequency, whatever the power-down before it
(row wake_frequency, section 4). The wakef bench wakes the macro at code 8 and 0.9 V from a
full power-down, then releases it three more times after pd pulses of 20 ns, 300 ns and 1
us, each from a settled carrier after the bypass has ended, in one transient. Its figure is
the largest distance of the carrier (40-cycle windows, one every 0.25 us, from the tank's
zero crossings) from the run's settled frequency, counted from 1 us after each release. The
settled frequency is the mean over the run's last microsecond, which must drift by less than
0.02 MHz or the run fails. The run also prints how long byp stays asserted after each
release, and the carrier in the tune bench's first window (750-820 ns after release) less
the settled one. The bench solves to reltol 1e-5 with trtol 700 and a 50 ps step
(doc/failures.md items 56 and 57). Its other prints were not read from the CI run. The
running bench (`make running-carrier`, no row) prints the same figures at codes 0 and 15 and
control 0.3 and 1.5 V; it has not been run on the circuit that ships.

The codestep bench wakes the macro at code 8 and 0.9 V and, from 1 us, steps the code live
every 2.5 us: 1000 to 0111 and back (the row's steps), then 1000 to 0100, 0100 to 0110 and
0110 to 0010 (the band search's own kinds of step). It reads the carrier in the 40-cycle
window that starts 400 ns after each step, the search's settling time, against that step's
settled value: the asymptote of one exponential fitted to the recovery. A segment shorter
than three fitted time constants fails the run. ferr_mhz is the larger error of the row's
two steps, ferr_search_mhz the largest of the search's three (CI run, extracted blocks):

| corner | ferr_mhz (limit 0.25) | ferr_search_mhz |
|---|---|---|
| tt | 0.0735 | 0.0817 |
| ss_cold | 0.0955 | 0.1007 |
| ss_hot | 0.0677 | 0.0744 |
| ff_hot | not read (still running when the run was read) | not read |

The step to 0111 switches bit 3 off. Its 4 um pull-up (four 1 um fingers at L 0.5, drawn in
the core) takes the bit's bias node to vmid, and vmid's 32 uA pull-up, with its 16 um
follower, refills the eight units through their 2 x 100 kOhm each.

### 6.4 Tuning port

vctrl reaches the varactor gates through a compensated attenuator and the tuning follower.
The attenuator divides by 0.35 with 19.5 MOhm over 10.5 MOhm, each arm shunted by a MIM of
the same time constant, so the ratio holds from DC up. Its resistors' noise is filtered at
about 1.5 kHz. The follower (two-stage Miller, PMOS input 160/1 um at 100 uA a side) drives
vvar, which feeds each gate node (about 22 pF) through the tank's 2.25 kOhm. A PLL closed
around the VCO sees the port's pole well above its own bandwidth.

The tpole bench (.ac at the operating point, code 8, control 0.9 V, the pin driven through
1 kOhm) gives these figures (extracted core, buffer and divider, schematic bias). The -3 dB
frequencies are the CI run's; the other columns come from one-corner runs of the same
circuit:

| corner | -3 dB (kHz) | gain below the pole | input capacitance (pF) | input current (nA) |
|---|---|---|---|---|
| tt | 2585 | 0.349 | 3.34 | 30.1 |
| ss_cold | 2178 | 0.349 | 3.80 | 28.1 |
| ss_hot | 2087 | 0.349 | 3.78 | 26.6 |
| ff_hot | 3127 | 0.350 | 2.92 | 34.0 |

The response has no peaking up to the pole, and it falls less than 0.35 dB below a quarter
of it. The follower's phase margin with its real load is 83 deg or more (loop bench, row
vvar_loop_pm), both running and with the wake tap on its input.

During the 0.3-0.5 us bypass after each release the wake divider loads the pin: 43 uA at
0.9 V and 72 uA at 1.5 V at tt, 16-21 pC a release. A driver that holds the pin, as the
benches' 1 kOhm from a source does, supplies it. A PLL's loop filter on the pin instead
loses that charge at every release (review R30, signoff/pending), so a transmitter that
pulses pd should hold vctrl from a low-impedance source during the bypass.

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
| cv1, cv2, cv3 | tank port driven at the running amplitude and the .ac resonance, code 8, one wake-up at each control 0.3, 0.6, 0.9, 1.2, 1.5 V, read at 1.0-1.1 us | the varactors' large-signal C(vctrl): the swing spreads each slice's step |
| vlim | DC sweep of the tank port, -1.2 to 1.2 V, code 8 | the shape of the DC-coupled NMOS pair's tanh |
| dcls | tank port driven at 0.8 and 1.2 V peak after a wake-up like the benches', C at the amplitude where the drive's conductance equals -gc | the large-signal C at the running amplitude, less the .ac C |
| gl, isat | the conductances of those two driven runs | the loss and the pair's strength at 400 MHz |

The PMOS pair's gates are AC-coupled (2 pF, 10 kOhm), so the DC sweep sees the NMOS pair
alone; the tanh's strength comes from the driven runs. The model's small-signal
conductance (gl + gc - isat/vlim) is therefore larger than the .ac figure: it sets the
model's start-up growth, not its frequency or amplitude. A fit taken at the DC operating
point instead of after a wake-up runs slow (doc/failures.md items 45 and 46). The .ac
C(vctrl) falls faster with control than the driven C, so a cubic fitted on it puts the
band's top corner high and reads too large a KVCO variation (doc/failures.md item 59). The
bench prints the .ac cubic beside the driven one.

Besides model_match at code 8 and 0.9 V, the bench runs the transistors and the model at
the band's corners, code 0 at 1.5 V and code 15 at 0.3 V (row model_band_ends, at most 1 %).
Its results are the rows model_match, model_band_ends and cal_model of section 4.

### 7.2 Fitted values

The model bench prints each corner's fitted values in its log, each with the simulation
that it comes from. The values of the circuit that ships were not read from the run.

## 8. Layout

The drawn core (layout/plot_layout.py, `make layout-png`, from the tree of ce83cd9):

![layout of kawvo_core](img/kawvo_core_layout.png)

The drawn buffer: side p left of the axis, side n its mirror image, each with Cc and the
Rf meander outside and the inverters' units in two rows (NMOS ABABA, PMOS HABAH HABAH, A
for the output inverter, B for the first, H for the header) between dummies, inside one
substrate ring:

![layout of kawvo_buf](img/kawvo_buf_layout.png)

The drawn divider: stage 1 left of the axis with its clock dummy mirrored on the right,
stage 2 above stage 1, the header, PD inverter and div4 hold-low above the dummy and the
2 pF MIM on vdi at the left, inside one substrate ring:

![layout of kawvo_div](img/kawvo_div_layout.png)

## 9. Limits of this cut and known issues

- The bias is a transistor schematic; the core, buffer and divider are drawn and
  extracted. The wiring between the blocks at the macro's top level is not drawn, so no
  wire load stands for it beyond the code pins' 10 fF estimates.
- CI misses its aim of 30 minutes and 200 CPU minutes: in the CI run of ce83cd9 the spec
  phase alone took over 90 minutes on a shared machine (doc/ci_time.md; ci_time in
  signoff/pending). On a 2-core machine it would not finish within its 120-minute limit.
- Each band's reach about 0.9 V (`make reach`), the varactor C-V (`make review-runs`) and
  the running bench (`make running-carrier`) have not been run on the circuit that ships.
  The model records (doc/model_records.md) are from the fits of the CI run of dab3c46,
  before the fast tuning path.
- The datasheet's curves (bands, tuning, wake-up, carrier after release, model against
  transistors) are not drawn for the circuit that ships. `make datasheet-plots` reads one
  file per code from the tune and kvco benches, which since ce83cd9 step the code or the
  control within one run and write one file per control value.
- The bypass's 0.3-0.5 us holds at the locked corners; at the fast process with a 1.71 V
  supply and passives high it lasts longer (doc/crossings.md section 9).
- Each release draws 16-21 pC from vctrl (section 6.4, review R30), and at ss_cold and
  1.5 V the tuning follower's tail source leaves saturation (review R31); both stand open
  in signoff/pending.
- The logic's power-down share comes from the kit's SPICE cells, whose leakage is 30-50
  times below the kit's Liberty tables (dfrtp_1: 0.56 nA in SPICE at ff, 100 C, 1.95 V
  against 18 nA in sky130_fd_sc_hd__ff_100C_1v95; one-cell runs). At the Liberty's
  figures the logic's 50 flip-flops alone would draw about 0.9 uA at that corner, beyond
  the locked corners' 1.89 V and 85 C; the row is judged on the SPICE cells.
- The model is a frequency model: its small-signal conductance is larger than the macro's
  (its growth at start-up is faster), and its C(vctrl) is one cubic fitted on driven runs
  at code 8, applied to every code; at the band's corners it stands within 0.270 % of
  the transistors (row model_band_ends, section 4).
- The extraction that the benches simulate leaves out Magic's met4-over-met3 term across
  each MIM's own area, which the capm plate shields in silicon (doc/extraction.md); the
  plates' fringe stays in.
- Phase noise is an estimate from .noise at the running point (Gamma_rms^2 = 1/2) plus the
  baseband terms of the gate nodes, the three taps and the tail gate, not a periodic noise
  analysis; it leaves out flicker up-conversion. With every term it meets -125 dBc/Hz at
  each corner, by 0.49 dB at ff_hot (section 4.1).


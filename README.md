# Kawvo

Kawvo is a 400 MHz differential LC VCO hard macro in SKY130 (1.71-1.89 V, -40 to 85 C)
for the transmitter of a 400 MHz ASK radio. A complementary cross-coupled pair with a PMOS
tail drives an off-core 20 nH coil; inversion-mode pfet_01v8 varactors and a 4-bit MIM bank
tune it; a mirror bias with power-down wakes it, kick-started, within 0.23 us at the
slowest corner; a self-biased buffer gives rail-to-rail outputs and a TSPC divider gives
VCO/4 to a SystemVerilog band search that picks the bank code after wake-up. The tuning
port reaches the varactor gates through a compensated attenuator and a low-noise follower,
with a pole of 2.1-3.1 MHz.

Status: every part of the specification is built. The core (kawvo_core with its tank), the
buffer and the divider are drawn by klayout.db scripts on one module of device shapes,
each clean in Magic and KLayout DRC and matched in netgen LVS, and every bench of the macro
simulates their extractions; the bias is a transistor schematic. The Verilog-A model
(model/kawvo_vco.va) is fitted at every corner from the macro's own block simulations and
calibrated by the band search in d_cosim; the band search goes through the kit's OpenROAD
flow (flow/run_flow.sh); the power-down bench simulates the logic as kit-cell transistors.
The carrier comes back on frequency after every release, a full power-down or a pd pulse
of any length (rows wake_frequency and code_settle, datasheet section 6.3).
`signoff/pending` lists what is open: two findings of the review of the fast tuning path
(the control pin's charge at each release, R30, and the follower's headroom at 1.5 V and
ss_cold, R31) and CI's time (doc/ci_time.md).

## Block diagram

```
 iref 10 uA ─►┌────────────┐ vtail, vbp ┌──────────── kawvo_core (core.spice) ────────────┐
 (off in PD)  │ kawvo_bias │───────────►│ PD header ─► PMOS tail ─► PMOS pair (gates AC-   │
 pd ─────────►│ mirror, PD,│ vvar, vsd1-3│  coupled, replica-biased) ⇄ NMOS pair        │
 vctrl ──────►│ fast start,│ vmid ──────►│ kawvo_tank (tank.spice): 3 varactor slices a │
              │ replica,   │             │  side on threshold-tracking taps, 4-bit MIM   │
              │ followers  │             │  bank, fixed MIM; kick-start clamp on tankp   │
              └────────────┘             └──────── tankp ─────────── tankn ──────────────┘
                                                     │   coil 20 nH, 754 Ω  │ (off core)
                                         ┌────────── kawvo_buf (buffer.spice) ───────────┐
                                         │ per side: MIM Cc ─► inverter with Rf ─► inverter│
                                         └────────── outp ─────────── outn ──────────────┘
                                                      │ +100 fF          │ +100 fF
                                         ┌────────── kawvo_div (divider.spice) ──────────┐
                                         │ TSPC ÷2 ÷2 on outp; matched dummy on outn      │
                                         └────────── div4 (≈ 100 MHz) ───────────────────┘
 clk_ref 10 MHz, pd ─► kawvo_cal (rtl/kawvo_cal.sv: SAR band search) ─► code[3:0] ─► bank
```

The macro is `spice/kawvo.spice` (leaf blocks, and estimated wire loads for the blocks
still in schematic). Ports: vdd vss
tankp tankn vctrl iref pd code0 code1 code2 code3 outp outn div4. A code bit of 1 switches
capacitance in, so frequency falls as the code rises; KVCO is positive and the band of a
code is [f(0.3 V), f(1.5 V)].

## Results

From the CI run of commit ce83cd9 (fresh clone, empty HOME, `.ci/run` started 2026-12-26
17:09 UTC on 8 cores, shared with up to three other ngspice runs; doc/ci_time.md), read from
its run folders (build/signoff/kawvo/spec) while its last benches and its faults were still
running at 18:45 UTC. In `signoff/kawvo.toml` the core, the buffer and the divider are the
drawn ones, extracted (Magic, capacitance only); the bias is a schematic, so signoff labels
every row of the whole macro "on the schematic". signoff/buf.toml, core.toml and div.toml
ended SIGNOFF PASS in that run (DRC 0 in Magic and KLayout, LVS matched). Rows marked
"one-corner runs" had not been read from the CI run at that time and come from `signoff sim`
runs of the same circuit. That run's last line is not claimed here.

The rows, their worst figure over the four locked corners and where it fell:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| tune_cover: 390-410 MHz inside some code's band, 0.3-1.5 V | >= 0 MHz | 6.667 MHz | ss_hot | met |
| kvco_linearity: local KVCO against the band's mean, 0.4-1.4 V | <= 30 % | 13.14 % | ss_cold | met (live control steps; 12.79 % with the kvco bench of 9dc03ed, one-corner run) |
| wake_t90 | <= 1000 ns | 222.2 ns | ss_cold code=15 | met |
| buf_startup | <= 1000 ns | 224.8 ns | ss_cold code=15 | met |
| buf_swing, codes 0 and 15 | >= 1.2 V | 1.756 V | ss_hot code=15 | met |
| buf_duty, codes 0 and 15 | 45-55 % | 48.06 % | ff_hot code=0 | met |
| div_ratio | 3.99-4.01 | 4.000 | every corner | met |
| pd_current, 85 C, every pin with the logic | <= 1 uA | 0.214 uA | ff_hot | met |
| run_power, code 8, 0.9 V | <= 6.5 mW | 4.206 mW | tt | met |
| tail_saturation | >= 0 mV | 66.53 mV | ss_hot | met |
| main_typical, div4 at code 8, 0.9 V | 96-104 MHz | 98.31 MHz | tt | met |
| main_corners | 88-112 MHz | 93.84 MHz | ss_hot | met |
| buf_loop_pm | >= 60 deg | 74.35 deg | ss_cold | met |
| vvar_loop_pm, the tuning follower with its load | >= 60 deg | 83.31 deg | ss_cold | met |
| model_match | <= 1 % | 0.242 % | ss_cold | met |
| cal_model, the model's 128-cycle search | <= 4 MHz | 3.108 MHz | ss_cold | met |
| model_band_ends (project's row) | <= 1 % | 0.270 % | ss_hot | met |
| model_reach (project's row), the model's .ac tank at 0.9 V | >= 0 MHz | 18.73 MHz | ss_cold | met (one-corner runs; 35.95 MHz at tt in the CI run) |
| search_band, 16-cycle transistor search | >= 0 MHz | 7.087 MHz | ff_hot | met |
| tuning_pole (project's row) | >= 1000 kHz | 2087 kHz | ss_hot | met (2087-3127 kHz) |
| wake_frequency (project's row) | <= 0.25 MHz | 0.0106 MHz | ss_hot | met |
| code_settle (project's row) | <= 0.25 MHz | 0.0955 MHz | ss_cold | met at tt, ss_cold and ss_hot (ff_hot still running at the time) |
| gate_oxide (project's row) | <= 1.98 V | 1.890 V | ss_cold | met |
| phase_noise (stretch), 1 MHz, ESTIMATE from .noise with every term | <= -125 dBc/Hz | -125.49 dBc/Hz | ff_hot | met (-128.0 at ss_cold) |
| logic_bench, logic_reset, logic_route | 0 | 0 | | met |
| logic_setup / logic_hold (slow and fast Liberty, 5 % derate) | >= 0 ns | 0.678 / 0.239 ns | routed logic | met |

The search bench's trial carriers lay 0.085-0.144 MHz above a settled run of the same code
(trial_err_mhz, ss_cold worst), part of it the two runs' different time steps. The stretch
phase-noise row is met at every corner; its terms are in the datasheet (section 4.1).

## Set-up

Two commands, from the project's root (signoff, ngspice 45 with d_cosim, OpenVAF,
Icarus, Verilator, Yosys, OpenROAD with the OpenROAD flow scripts at $FLOW_HOME, Magic,
Netgen and KLayout's Python module must be there; `.ci/run` installs what a package
manager has):

    make setup && make main     # the main job: the whole circuit at typical (osc bench, tt)
    make setup && make test     # the project's own tests

`make main` builds the logic's d_cosim image, the model (`make model`, OpenVAF), the
logic's kit-cell netlist (`make logic-cells`), draws the core, buffer and divider
(`make layout`), extracts them (`make pex`) and runs `signoff sim signoff/kawvo.toml osc --corner tt`: the whole macro at
code 8 and 0.9 V on the extracted blocks, printing the VCO and divided frequency, each
output's swing and duty, the divide ratio, the running power and the tail's margin.
`make test` runs the measurement code's tests (pytest), the band search's Icarus benches
and reset test, the figure reader's known-answer cases, the lint and synthesis of the
logic and the d_cosim smoke run.

## Sign-off

The project needs `signoff`, the sign-off tool (`signoff help`). Four configurations:

- `signoff/core.toml` (kind analog): the drawn core alone, DRC in Magic and KLayout, LVS,
  extraction, its own row core_f0 (the tank's frequency at code 8 and 0.9 V on the
  extracted core) at tt, ss_cold and ff_hot, and the planted layout fault.
- `signoff/buf.toml` and `signoff/div.toml` (kind analog): the drawn buffer and divider
  alone, each with DRC, LVS and extraction and its own rows at tt, ss_cold and ff_hot: the
  buffer's swing and duty into the divider from a 400 MHz tank-like drive at 0.9 V peak
  differential (buf_swing, buf_duty), the divider's ratio at 480 MHz (div_ratio).
- `signoff/kawvo.toml` (kind models): every locked row (`signoff/kawvo.limits.toml`, a copy
  of the specification's lock) at every locked corner on the whole macro with the
  extracted core, buffer and divider, the mismatch run, the model bench (fit, model against
  transistors, the model's 128-cycle search), the logic's flow (no corners), the project's
  own rows (gate_oxide; wake_frequency, the carrier after a full power-down and after pd
  pulses of 20 ns, 300 ns and 1 us; code_settle, the carrier 400 ns after a live code
  step; tuning_pole, the tuning port's -3 dB frequency by .ac; model_reach, 400 MHz inside
  the span of the model's codes, from its .ac fit alone; model_band_ends) and the planted
  faults: two in circuits (the bias ladder's foot, caught by pd_current; a bank unit of
  half size, caught by model_reach), one in the logic.

`make signoff` runs all four. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that all that failed stands in `signoff/pending` with its reason. CI (`.ci/run`)
installs what it uses, builds, runs `make test`, runs the four configurations and prints
`signoff/pending`. Runs outside CI, with their results recorded: `make reach`,
`make crossings`, `make mismatch-ss-cold` (doc/crossings.md), `make review-runs`,
`make search-reltol` (the transistor search at reltol 1e-3 and 1e-5, trial by trial),
`make model-records` (the model's KVCO over every code and its search over the coil's
spread, doc/model_records.md), `make running-carrier` (the tune window against the settled
running carrier, datasheet section 6.3), `make flow` (the logic's flow alone).

## Layout of the repository

| path | what |
|---|---|
| spice/ | the blocks, one a file, hand-written: core.spice, tank.spice, bias.spice, buffer.spice, divider.spice; kawvo.spice, the macro |
| layout/ | kawvo_core.py, kawvo_buf.py, kawvo_div.py (the drawn blocks, klayout.db), devices.py (their device shapes), merge_fingers.py (the core's extraction with parallel fingers merged), extract.toml (Magic's extraction), plot_layout.py |
| benches/ | ngspice decks of the sign-off benches (osc, tune, kvco, wake, wakef, codestep, pd, loop, pn, stress, core, buf, div) and of recorded runs (reach, cv), fixture.spice, coil.spice, cosim/, blocks/ |
| scripts/ | kawvo_meas.py (the measurements), post_*.py (the benches' post-processing), search_bench.py, model_bench.py, model_records.py, cells2spice.py, mim_shield.py (the MIMs' shielded term out of the extraction), plot_datasheet.py |
| model/ | kawvo_vco.va (the Verilog-A model), fit.py (its fits) |
| rtl/ | kawvo_cal.sv (the band search), kawvo_cal_cosim.sv (its d_cosim wrapper) |
| flow/ | run_flow.sh and kawvo_cal/ (the OpenROAD flow of the band search, sky130hd) |
| mk/ | the Makefile's parts: blocks, layout, model, logic, flow, records, rtl |
| tests/ | pytest tests of the measurements, rtl/ (Icarus benches), cases/ (own test inputs), faults/ (planted faults) |
| signoff/ | kawvo.toml, core.toml, buf.toml, div.toml, kawvo.limits.toml (locked copy), pending |
| records/ | crossings.toml (the crossings, outside CI) |
| doc/ | datasheet.md, design_review.rst (the review table), failures.md, crossings.md, ci_time.md, extraction.md, model_records.md, img/ |

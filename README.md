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

From the CI run of commit dab3c46 (fresh clone, empty HOME, `.ci/run`, 2026-12-26
08:19-09:56 UTC, on 8 cores; doc/ci_time.md): every corner of the lock and 10 seeded
mismatch samples at tt. In `signoff/kawvo.toml` the core, the buffer and the divider are
the drawn ones, extracted (Magic, capacitance only, the MIMs' shielded met4-met3 term taken
out by scripts/mim_shield.py, the core's parallel fingers merged by
layout/merge_fingers.py, each matched against its schematic by signoff); the bias is a
schematic, so signoff labels every row of the whole macro "on the schematic". The model
rows compare the Verilog-A model with that netlist; the logic rows are Icarus runs and the
routed logic (ORFS). The tables are the ones signoff wrote (build/signoff/NAME/spec/table.md
of that run). That run ended SIGNOFF PASS for the four configurations: every binding row
was met at every locked corner, and the stretch row phase_noise was missed once the
varactor taps' noise is counted (listed in `signoff/pending`), the three planted faults of
kawvo.toml caught (the bank fault by cal_model, 14.6 MHz at ff_hot) and the core's layout
fault caught. `.ci/run` exited 0 after 96 min 55 s (565 CPU minutes). Commits after
dab3c46 change documents, the model records' working folder (outside CI) and one helper
of scripts/model_bench.py for its driven decks, whose decks and printed figures were
replayed against that run's decks and logs at the four corners and came out identical.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Every frequency from 390 to 410 MHz lies inside the band of some code at control 0.3 to 1.5 V (smallest inside margin) | at least 0 | 6.7391 | MHz | ss_hot | 6.7391 | 7.9612 | met on the schematic |
| Largest deviation of local KVCO from the band's mean KVCO over control 0.4 to 1.4 V | at most 30 | 12.701 | % | ss_cold | 6.9927 | 12.701 | met on the schematic |
| Power-down release to the tank envelope staying at or above 90% of its settled amplitude | at most 1000 | 177.32 | ns | ss_cold code=15 | 30.601 | 177.32 | met on the schematic |
| Peak-to-peak swing of each buffer output into the divider plus 100 fF | at least 1.2 | 1.7564 | V | ss_hot code=15 | 1.7564 | 1.9251 | met on the schematic |
| Duty cycle of each buffer output into the divider plus 100 fF | at least 45, at most 55 | 48.102 | % | ff_hot code=0 | 48.102 | 50.882 | met on the schematic |
| Divider output period over buffer output period | at least 3.99, at most 4.01 | 4 |  | ff_hot code=0 | 4 | 4 | met on the schematic |
| Supply current in power-down, at 85 C | at most 1 | 0.22297 | uA | ff_hot temp=85 | 0.072327 | 0.22297 | met on the schematic |
| Running power from the supply at code 8 and control 0.9 V | at most 6.5 | 3.4702 | mW | tt | 3.4702 | 3.4702 | met on the schematic |
| Model: distance of the frequency at control 0.9 V from 400 MHz after the band search (128 reference cycles) | at most 4 | 2.907 | MHz | ss_cold | 1.704 | 2.907 | met on the schematic |
| Model frequency against the transistors at code 8 and control 0.9 V | at most 1 | 0.231 | % | ss_cold | 0.168 | 0.231 | met on the schematic |
| Transistor run of the search: 400 MHz lies inside the chosen code's band at control 0.3 to 1.5 V (smallest inside margin) | at least 0 | 7.389 | MHz | ff_hot | 7.389 | 8.776 | met on the schematic |
| Smallest margin of the tail's source-drain voltage over its saturation voltage during oscillation | at least 0 | 71.605 | mV | ss_hot | 71.605 | 197.11 | met on the schematic |
| Whole circuit at code 8 and control 0.9 V: divided output within 4% of 100 MHz at the typical corner | at least 96, at most 104 | 98.234 | MHz | tt | 98.234 | 98.234 | met on the schematic |
| Whole circuit at code 8 and control 0.9 V: oscillates, buffers and divides by four at every corner | at least 88, at most 112 | 93.782 | MHz | ss_hot | 93.782 | 102.88 | met on the schematic |
| Power-down release to both buffer outputs swinging 1.2 V peak-to-peak at 45 to 55% duty | at most 1000 | 177.77 | ns | ss_cold code=15 | 34.516 | 177.77 | met on the schematic |
| Phase margin of the buffer's self-bias feedback loop | at least 60 | 74.35 | deg | ss_cold | 74.35 | 94.992 | met on the schematic |
| Phase margin of the varactor gate-bias follower's feedback loop, with its real load | at least 60 | 63.989 | deg | ff_hot | 63.989 | 72.293 | met on the schematic |
| Duty cycle of each buffer output over 10 seeded mismatch samples at the typical corner | at least 45, at most 55 | 48.78 | % | tt sample 4 | 48.78 | 50.023 | met on the schematic |
| Failed checks of the band search's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output bits unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed band search, slow and fast corners, 5% derate | at least 0 | 0.6783 | ns | tt | 0.6783 | 0.6783 | met |
| Worst hold slack of the routed band search, slow and fast corners, 5% derate | at least 0 | 0.2391 | ns | tt | 0.2391 | 0.2391 | met |
| Routing, antenna and DRC violations of the routed band search | at most 0 | 0 |  | tt | 0 | 0 | met |
| Phase noise at 1 MHz offset, estimated from .noise (an estimate, not a periodic noise analysis) | at most -125 | -123.03 | dBc/Hz | ff_hot | -125.47 | -123.03 | missed on the schematic (stretch) |
| Largest distance of the carrier from its settled frequency from 1 us after release, full power-down and pd pulses of 20 ns, 300 ns and 1 us | at most 0.25 | 0.074957 | MHz | ff_hot | 0.05487 | 0.074957 | met on the schematic |
| Distance of the carrier 400 ns after a live code step (1000 to 0111 and back) from its settled value after that step | at most 0.25 | 0.054726 | MHz | ss_cold | 0.0038144 | 0.054726 | met on the schematic |
| Model frequency against its own transistor runs at the band's corners, code 0 at 1.5 V and code 15 at 0.3 V | at most 1 | 0.281 | % | ss_hot | 0.203 | 0.281 | met on the schematic |
| Largest gate-oxide voltage of the varactor slices (gate to channel), the off bank switches and the pair, code 0, control 0.3 V | at most 1.98 | 1.8786 | V | ss_cold | 1.7086 | 1.8786 | met on the schematic |

The core alone (`signoff/core.toml`, same run, kind analog: DRC in Magic and KLayout 0
errors, LVS match, area 96,756 um2, the layout fault caught), on the extracted core with
the other blocks as schematics:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tank frequency at code 8 and control 0.9 V with the coil, extracted core, other blocks as schematics | at least 352, at most 448 | 377.11 | MHz | ss_cold | 377.11 | 412.31 | met |

The buffer and the divider alone (`signoff/buf.toml`, `signoff/div.toml`, same run, kind
analog: DRC in Magic and KLayout 0 errors, LVS match), each on its own extraction:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak-to-peak swing of each output into the divider plus 100 fF, 400 MHz drive at 0.9 V peak differential, extracted buffer | at least 1.2 | 1.7837 | V | ss_cold | 1.7837 | 1.9211 | met |
| Duty cycle of each output into the divider plus 100 fF, same drive, extracted buffer | at least 45, at most 55 | 48.444 | % | ff_hot | 48.444 | 49.115 | met |

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Clock period over div4 period at 480 MHz from the buffer (schematic) at 0.9 V peak differential, extracted divider | at least 3.99, at most 4.01 | 4 |  | ff_hot | 4 | 4 | met |

Corners: tt (1.8 V, 27 C); ss_cold (1.71 V, -40 C, passives high); ss_hot (1.71 V, 85 C,
passives high); ff_hot (1.89 V, 85 C, passives low); power-down at 85 C at every corner.
Crossings outside CI (passives against transistors, fast and cold): doc/crossings.md.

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

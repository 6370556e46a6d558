# Kawvo

Kawvo is a 400 MHz differential LC VCO hard macro in SKY130 (1.71-1.89 V, -40 to 85 C)
for the transmitter of a 400 MHz ASK radio. A complementary cross-coupled pair with a PMOS
tail drives an off-core 20 nH coil; inversion-mode pfet_01v8 varactors and a 4-bit MIM bank
tune it; a mirror bias with power-down wakes it, kick-started, within about 0.1 us; a
self-biased buffer gives rail-to-rail outputs and a TSPC divider gives VCO/4 to a
SystemVerilog band search that picks the bank code after wake-up.

Status: every part of the specification is built. The core (kawvo_core with its tank) is
drawn by a klayout.db script, clean in Magic and KLayout DRC and matched in netgen LVS, and
every bench simulates its extraction; the bias, buffer and divider are transistor
schematics. The Verilog-A model (model/kawvo_vco.va) is fitted at every corner from the
macro's own block simulations and calibrated by the band search in d_cosim; the band
search goes through the kit's OpenROAD flow (flow/run_flow.sh); the power-down bench
simulates the logic as kit-cell transistors. `signoff/pending` is empty; known issues
without a row are listed in doc/datasheet.md, section 9.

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

From the CI run of commit a059316 (fresh clone, empty HOME, `.ci/run`, 2026-12-25 from
17:19 UTC, on 8 cores; doc/ci_time.md): every corner of the lock and 10 seeded mismatch
samples at tt. In `signoff/kawvo.toml` the core is the drawn one, extracted (Magic,
capacitance only, parallel fingers merged by layout/merge_fingers.py and matched against
the schematic by signoff); bias, buffer and divider are schematics, so signoff labels every
row of the whole macro "on the schematic". The model rows compare the Verilog-A model with
that netlist; the logic rows are Icarus runs and the routed logic (ORFS). The table is the
one signoff wrote (build/signoff/kawvo/spec/table.md of that run). That run ended SIGNOFF
PASS for both configurations: every row met at every locked corner, the three planted
faults of kawvo.toml caught (the bank fault by cal_model, 14.2 MHz at ff_hot) and the core's
layout fault caught; `.ci/run` exited 0 after 68 min 23 s. Commits after a059316 change
only documents.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Every frequency from 390 to 410 MHz lies inside the band of some code at control 0.3 to 1.5 V (smallest inside margin) | at least 0 | 6.8853 | MHz | ff_hot | 6.8853 | 7.9533 | met on the schematic |
| Largest deviation of local KVCO from the band's mean KVCO over control 0.4 to 1.4 V | at most 30 | 12.663 | % | ss_cold | 6.9312 | 12.663 | met on the schematic |
| Power-down release to the tank envelope staying at or above 90% of its settled amplitude | at most 1000 | 175.79 | ns | ss_cold code=15 | 30.258 | 175.79 | met on the schematic |
| Peak-to-peak swing of each buffer output into the divider plus 100 fF | at least 1.2 | 1.7419 | V | ss_hot code=15 | 1.7419 | 1.9161 | met on the schematic |
| Duty cycle of each buffer output into the divider plus 100 fF | at least 45, at most 55 | 48.052 | % | ff_hot code=0 | 48.052 | 51.191 | met on the schematic |
| Divider output period over buffer output period | at least 3.99, at most 4.01 | 4 |  | ss_hot code=0 | 4 | 4 | met on the schematic |
| Supply current in power-down, at 85 C | at most 1 | 0.22262 | uA | ff_hot temp=85 | 0.072301 | 0.22262 | met on the schematic |
| Running power from the supply at code 8 and control 0.9 V | at most 6.5 | 3.2276 | mW | tt | 3.2276 | 3.2276 | met on the schematic |
| Model: distance of the frequency at control 0.9 V from 400 MHz after the band search (128 reference cycles) | at most 4 | 2.033 | MHz | ss_hot | 0.823 | 2.033 | met on the schematic |
| Model frequency against the transistors at code 8 and control 0.9 V | at most 1 | 0.237 | % | ss_cold | 0.176 | 0.237 | met on the schematic |
| Transistor run of the search: 400 MHz lies inside the chosen code's band at control 0.3 to 1.5 V (smallest inside margin) | at least 0 | 6.267 | MHz | ss_hot | 6.267 | 10.655 | met on the schematic |
| Smallest margin of the tail's source-drain voltage over its saturation voltage during oscillation | at least 0 | 72.814 | mV | ss_hot | 72.814 | 197.04 | met on the schematic |
| Whole circuit at code 8 and control 0.9 V: divided output within 4% of 100 MHz at the typical corner | at least 96, at most 104 | 98.437 | MHz | tt | 98.437 | 98.437 | met on the schematic |
| Whole circuit at code 8 and control 0.9 V: oscillates, buffers and divides by four at every corner | at least 88, at most 112 | 94.149 | MHz | ss_hot | 94.149 | 102.89 | met on the schematic |
| Power-down release to both buffer outputs swinging 1.2 V peak-to-peak at 45 to 55% duty | at most 1000 | 177.63 | ns | ss_cold code=15 | 32.191 | 177.63 | met on the schematic |
| Phase margin of the buffer's self-bias feedback loop | at least 60 | 74.35 | deg | ss_cold | 74.35 | 94.992 | met on the schematic |
| Phase margin of the varactor gate-bias follower's feedback loop, with its real load | at least 60 | 63.976 | deg | ff_hot | 63.976 | 72.246 | met on the schematic |
| Duty cycle of each buffer output over 10 seeded mismatch samples at the typical corner | at least 45, at most 55 | 48.835 | % | tt sample 6 | 48.835 | 49.836 | met on the schematic |
| Failed checks of the band search's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output bits unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed band search, slow and fast corners, 5% derate | at least 0 | 0.6783 | ns | tt | 0.6783 | 0.6783 | met |
| Worst hold slack of the routed band search, slow and fast corners, 5% derate | at least 0 | 0.2391 | ns | tt | 0.2391 | 0.2391 | met |
| Routing, antenna and DRC violations of the routed band search | at most 0 | 0 |  | tt | 0 | 0 | met |
| Phase noise at 1 MHz offset, estimated from .noise (an estimate, not a periodic noise analysis) | at most -125 | -127.59 | dBc/Hz | ff_hot | -130.79 | -127.59 | met on the schematic (stretch) |
| Largest gate-oxide voltage of the varactor slices (gate to channel), the off bank switches and the pair, code 0, control 0.3 V | at most 1.98 | 1.9191 | V | ss_cold | 1.7169 | 1.9191 | met on the schematic |

The core alone (`signoff/core.toml`, same run, kind analog: DRC in Magic and KLayout 0
errors, LVS match, area 96,527 um2, the layout fault caught), on the extracted core with
the other blocks as schematics:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tank frequency at code 8 and control 0.9 V with the coil, extracted core, other blocks as schematics | at least 352, at most 448 | 378.06 | MHz | ss_cold | 378.06 | 411.6 | met |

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
logic's kit-cell netlist (`make logic-cells`), draws the core (`make layout`), extracts it
(`make pex`) and runs `signoff sim signoff/kawvo.toml osc --corner tt`: the whole macro at
code 8 and 0.9 V on the extracted core, printing the VCO and divided frequency, each
output's swing and duty, the divide ratio, the running power and the tail's margin.
`make test` runs the measurement code's tests (pytest), the band search's Icarus benches
and reset test, the figure reader's known-answer cases, the lint and synthesis of the
logic and the d_cosim smoke run.

## Sign-off

The project needs `signoff`, the sign-off tool (`signoff help`). Two configurations:

- `signoff/core.toml` (kind analog): the drawn core alone, DRC in Magic and KLayout, LVS,
  extraction, its own row core_f0 (the tank's frequency at code 8 and 0.9 V on the
  extracted core) at tt, ss_cold and ff_hot, and the planted layout fault.
- `signoff/kawvo.toml` (kind models): every locked row (`signoff/kawvo.limits.toml`, a copy
  of the specification's lock) at every locked corner on the whole macro with the
  extracted core, the mismatch run, the model bench (fit, model against transistors, the
  model's 128-cycle search), the logic's flow (no corners), the project's own row
  gate_oxide and the planted faults: two in circuits (the bias ladder's foot, a bank unit
  of half size), one in the logic.

`make signoff` runs both. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that all that failed stands in `signoff/pending` with its reason. CI (`.ci/run`)
installs what it uses, builds, runs `make test`, runs both configurations and prints
`signoff/pending`. Runs outside CI, with their results recorded: `make reach`,
`make crossings`, `make mismatch-ss-cold` (doc/crossings.md), `make review-runs`,
`make model-records` (the model's KVCO over every code and its search over the coil's
spread, doc/model_records.md), `make flow` (the logic's flow alone).

## Layout of the repository

| path | what |
|---|---|
| spice/ | the blocks, one a file, hand-written: core.spice, tank.spice, bias.spice, buffer.spice, divider.spice; kawvo.spice, the macro |
| layout/ | kawvo_core.py (the drawn core, klayout.db), merge_fingers.py (the extraction with parallel fingers merged), extract.toml (Magic's extraction), plot_core.py |
| benches/ | ngspice decks of the sign-off benches (osc, tune, kvco, wake, pd, loop, pn, stress, core) and of recorded runs (reach, cv), fixture.spice, coil.spice, cosim/, blocks/ |
| scripts/ | kawvo_meas.py (the measurements), post_*.py (the benches' post-processing), search_bench.py, model_bench.py, model_records.py, cells2spice.py, plot_datasheet.py |
| model/ | kawvo_vco.va (the Verilog-A model), fit.py (its fits) |
| rtl/ | kawvo_cal.sv (the band search), kawvo_cal_cosim.sv (its d_cosim wrapper) |
| flow/ | run_flow.sh and kawvo_cal/ (the OpenROAD flow of the band search, sky130hd) |
| mk/ | the Makefile's parts: blocks, layout, model, logic, flow, records, rtl |
| tests/ | pytest tests of the measurements, rtl/ (Icarus benches), cases/ (own test inputs), faults/ (planted faults) |
| signoff/ | kawvo.toml, core.toml, kawvo.limits.toml (locked copy), pending |
| records/ | crossings.toml (the crossings, outside CI) |
| doc/ | datasheet.md, design_review.rst (the review table), failures.md, crossings.md, ci_time.md, model_records.md, img/ |

# Kawvo

Kawvo is a 400 MHz differential LC VCO hard macro in SKY130 (1.71-1.89 V, -40 to 85 C)
for the transmitter of a 400 MHz ASK radio. A complementary cross-coupled pair with a PMOS
tail drives an off-core 20 nH coil; inversion-mode pfet_01v8 varactors and a 4-bit MIM bank
tune it; a mirror bias with power-down wakes it, kick-started, within about 0.1 us; a
self-biased buffer gives rail-to-rail outputs and a TSPC divider gives VCO/4 to a
SystemVerilog band search that picks the bank code after wake-up.

Status: first-cut transistors, simulated as schematics (no block is drawn yet). The
Verilog-A model, the layout of the core, the logic's place-and-route flow and the planted
faults are not built yet: they stand in `signoff/pending`, with every row not met.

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

The macro is `spice/kawvo.spice` (leaf blocks plus estimated wire loads). Ports: vdd vss
tankp tankn vctrl iref pd code0 code1 code2 code3 outp outn div4. A code bit of 1 switches
capacitance in, so frequency falls as the code rises; KVCO is positive and the band of a
code is [f(0.3 V), f(1.5 V)].

## Results

From the sign-off run of commit 45b8fdf (`signoff run signoff/kawvo.toml`, 2026-12-25, every corner of the lock and 10 seeded mismatch samples at tt). Every figure comes from the schematic netlists ("met on the schematic"); the
loop row's bench simulates the buffer's own subcircuits, also schematic; rtl rows are
Icarus runs. The table is the one signoff writes (build/signoff/kawvo/spec/table.md of that
run), copied here. Verdict of that run: SIGNOFF FAIL before signoff/pending was written;
everything that failed stands in signoff/pending, which CI prints.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Every frequency from 390 to 410 MHz lies inside the band of some code at control 0.3 to 1.5 V (smallest inside margin) | at least 0 | 6.4825 | MHz | ff_hot | 6.4825 | 8.328 | met on the schematic |
| Largest deviation of local KVCO from the band's mean KVCO over control 0.4 to 1.4 V | at most 30 | 37.743 | % | ff_hot | 6.4673 | 37.743 | missed on the schematic |
| Power-down release to the tank envelope staying at or above 90% of its settled amplitude | at most 1000 | 141.05 | ns | ss_cold code=15 | 55.647 | 141.05 | met on the schematic |
| Peak-to-peak swing of each buffer output into the divider plus 100 fF | at least 1.2 | 1.742 | V | ss_hot code=15 | 1.742 | 1.916 | met on the schematic |
| Duty cycle of each buffer output into the divider plus 100 fF | at least 45, at most 55 | 48.077 | % | ff_hot code=0 | 48.077 | 51.367 | met on the schematic |
| Divider output period over buffer output period | at least 3.99, at most 4.01 | 4 |  | ss_hot code=15 | 4 | 4 | met on the schematic |
| Supply current in power-down, at 85 C | at most 1 | 0.60926 | uA | ff_hot temp=85 | 0.010978 | 0.60926 | met on the schematic |
| Running power from the supply at code 8 and control 0.9 V | at most 6.5 | 3.08 | mW | tt | 3.08 | 3.08 | met on the schematic |
| Model: distance of the frequency at control 0.9 V from 400 MHz after the band search (128 reference cycles) | at most 4 |  | MHz |  |  |  | not measured |
| Model frequency against the transistors at code 8 and control 0.9 V | at most 1 |  | % |  |  |  | not measured |
| Transistor run of the search: 400 MHz lies inside the chosen code's band at control 0.3 to 1.5 V (smallest inside margin) | at least 0 | 6.543 | MHz | ss_cold | 6.543 | 9.351 | met on the schematic |
| Smallest margin of the tail's source-drain voltage over its saturation voltage during oscillation | at least 0 | 85.915 | mV | ss_hot | 85.915 | 105.97 | met on the schematic |
| Whole circuit at code 8 and control 0.9 V: divided output within 4% of 100 MHz at the typical corner | at least 96, at most 104 | 98.421 | MHz | tt | 98.421 | 98.421 | met on the schematic |
| Whole circuit at code 8 and control 0.9 V: oscillates, buffers and divides by four at every corner | at least 88, at most 112 | 93.792 | MHz | ss_hot | 93.792 | 103.25 | met on the schematic |
| Power-down release to both buffer outputs swinging 1.2 V peak-to-peak at 45 to 55% duty | at most 1000 | 135.16 | ns | ss_cold code=15 | 47.289 | 135.16 | met on the schematic |
| Phase margin of the buffer's self-bias feedback loop | at least 60 | 74.35 | deg | ss_cold | 74.35 | 94.992 | met |
| Duty cycle of each buffer output over 10 seeded mismatch samples at the typical corner | at least 45, at most 55 | 49.039 | % | tt sample 2 | 49.039 | 50.006 | met on the schematic |
| Failed checks of the band search's self-checking bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Output bits unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed band search, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed band search, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing, antenna and DRC violations of the routed band search | at most 0 |  |  |  |  |  | not measured |
| Phase noise at 1 MHz offset, estimated from .noise (an estimate, not a periodic noise analysis) | at most -125 | -135.74 | dBc/Hz | ff_hot | -138.43 | -135.74 | met on the schematic (stretch) |
| Largest gate-oxide voltage of the varactor slices (gate to channel), the off bank switches and the pair, code 0, control 0.3 V | at most 1.98 | 1.9024 | V | ss_cold | 1.7185 | 1.9024 | met on the schematic |

Corners: tt (1.8 V, 27 C); ss_cold (1.71 V, -40 C, passives high); ss_hot (1.71 V, 85 C,
passives high); ff_hot (1.89 V, 85 C, passives low); power-down at 85 C at every corner.


## Set-up

Two commands, from the project's root (signoff, ngspice 45, Icarus, Verilator and Yosys
must be on PATH; Python 3.11 with numpy):

    make setup && make main     # the main job: the whole circuit at typical (osc bench, tt)
    make setup && make test     # the project's own tests

`make main` builds the logic's d_cosim image and runs `signoff sim signoff/kawvo.toml osc
--corner tt`: the whole macro at code 8 and 0.9 V, printing the VCO and divided frequency,
each output's swing and duty, the divide ratio and the running power. `make test` runs the
measurement code's tests (pytest), the band search's Icarus benches and reset test, the
figure reader's known-answer cases, the lint and synthesis of the logic and the d_cosim
smoke run.

## Sign-off

The project needs `signoff`, the sign-off tool (`signoff help`). `make signoff` runs
`signoff run signoff/kawvo.toml`: every bench at the corners of the locked limits
(`signoff/kawvo.limits.toml`, a copy of the specification's lock), with the mismatch run
and the project's own rows. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that all that failed stands in `signoff/pending` with its reason. CI
(`.ci/run`) installs what it uses, runs `make test`, the whole sign-off run, and prints
`signoff/pending`.

## Layout of the repository

| path | what |
|---|---|
| spice/ | the blocks, one a file, hand-written: core.spice, tank.spice, bias.spice, buffer.spice, divider.spice; kawvo.spice, the macro |
| benches/ | ngspice decks of the sign-off benches (osc, tune, kvco, wake, pd, loop, pn, stress, cv), fixture.spice (the bench around the macro), coil.spice, cosim/ (the logic in d_cosim), blocks/ (block-level decks of the buffer and divider) |
| scripts/ | kawvo_meas.py (the measurements), post_*.py (the benches' post-processing), search_bench.py (the search bench) |
| rtl/ | kawvo_cal.sv (the band search), kawvo_cal_cosim.sv (its d_cosim wrapper) |
| tests/ | pytest tests of the measurements, rtl/ (Icarus benches), cases/ (own test inputs) |
| signoff/ | kawvo.toml (configuration), kawvo.limits.toml (locked copy), pending |
| docs/ | datasheet.md, review.md (design-review findings and their tests), failures.md, crossings.md |
| doc/ | design_review.rst (cases of the second review that held) |

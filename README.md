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

RESULTS_TABLE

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

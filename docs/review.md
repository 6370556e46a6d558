# Design review: findings, their tests and results

The project's review table. Each finding of the design review (R1-R9) and of the second
review (cases 1-5, doc/design_review.rst) has a test or a recorded run. "Full run" is the
sign-off run `signoff run signoff/kawvo.toml` of commit 45b8fdf (2026-12-25), on the schematic netlists (no block
is drawn yet); its figures are in build/signoff/kawvo/report.json of that run and are not
committed. The recorded runs outside CI were made with `signoff sim signoff/kawvo.toml
BENCH --corner C`.

| finding | test or run | result | run |
|---|---|---|---|
| R1 reference current in PD | pd bench: the reference is a pfet_01v8 mirror gated by pd (benches/fixture.spice); the figure is supply plus iref-pin current; the iref pin's voltage is printed | 0.61 uA at ff_hot, 0.08 uA at tt (row 1 uA); iref pin at 169 uV (ff_hot) to 4 uV in PD | full run |
| R2 varactors cannot tune the low end | cv bench (one varactor side on its taps, and each slice alone) at tt and ss_cold; kvco bench at every corner | side capacitance 2.32 pF at 0.3 V to 1.71 pF at 1.5 V (tt), 2.49 to 1.68 pF (ss_cold), falling over the whole range; KVCO linearity 6.5% tt, under 30% at ss_cold and ss_hot, 37.7% at ff_hot (missed, pending) | `signoff sim ... cv` at tt and ss_cold; full run |
| R3 tuning range and code 8 | tune bench prints every band's ends at every corner (ss_cold and ff_hot among them) | tt: code 0 at 1.5 V 454.4 MHz, code 15 at 0.3 V 355.0 MHz; code 8 at 0.9 V 393.7 MHz (osc); coverage margin at least 6.5 MHz (ff_hot) | full run |
| R4 16-cycle search margin | search bench prints the code, each trial code's frequency, f_lo and f_hi; tune prints each band's reach about 0.9 V | search margin 9.4 (tt), 6.5 (ss_cold), 7.1 (ss_hot), 6.7 (ff_hot) MHz; reach about 0.9 V at least 8.0 MHz at code 8 and 6.4 MHz at code 15 (ss_hot), the plan's 7 MHz not held at code 15 at ss_hot | full run |
| R5 wake-up rests on a dead seed | wake bench prints the time of first gain and the amplitude then; it has no seed at all (docs/failures.md item 10), so every wake run is the run without the seed | t90 56-141 ns, buf 47-135 ns at every corner; the kick-start clamp releases about 40 ns after release and leaves about 30 mV of differential amplitude (tt, code 0) | full run |
| R6 the stack at 1.71 V, slow and cold | osc bench at ss_cold (tail margin over V_SD,sat, the model's vdsat of one tail unit) | 100.8 mV at ss_cold, at least 86 mV at every corner; amplitude 1.07 V peak differential at ss_cold | full run |
| R7 logic current in PD, no div_clk | Icarus bench cases "PD mid-search", 2 us and 40 ns pd pulses, "no div_clk" at 16 and 128 cycles, div_clk stopping in a window; the pd bench with kawvo_cal as kit-cell transistors is not built | failures = 0 over 109 checks; the pd bench with the logic stands on signoff/pending (pd_with_logic) | full run (rtl bench) |
| R8 model fitted on the wrong tank | not built: the model comes later | pending (model) | none |
| R9 gate oxide of the varactors | stress bench (code 0, control 0.3 V) at every corner, ff_hot among them: largest gate-to-channel voltage of each slice | ff_hot: 1.44, 1.58, 1.72 V for slices 1-3; worst slice 1.82 V at ss_cold; all under 1.98 V (row gate_oxide) | full run |
| second review 1: steps above vdd - \|Vtp\| | as R2; the gates see 0.35 x vctrl | as R2 | full run |
| second review 2: off bank switches' oxide | stress bench, the project's row gate_oxide (at most 1.98 V) | off switch 1.90 V at ss_cold (worst), 1.64 V at ff_hot; first cut with vmid on Vk2 gave 2.02 V (docs/failures.md item 12) | full run |
| second review 3: pd without the logic | the logic stops clk_ref at its first gate (kit ICG, never enabled in PD); the pd bench with the logic is not built | pending (pd_with_logic) | none |
| second review 4: short pd during a search | Icarus cases: a 2 us and a 40 ns pd pulse mid-search | both abort with error and the old code | full run (rtl bench) |
| second review 5: code 0 never counted | Icarus cases with f(0) = 404.5 MHz and f(1) = 399.6 MHz at 128 cycles, on a first and a repeated search | code 1 (the nearer) at 128 cycles, first and repeated search; at 16 cycles within the count resolution | full run (rtl bench) |

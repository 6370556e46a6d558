# CI time

Wall time of CI (`.ci/run`) on 8 cores, and what each bench costs. CI aims at 30 minutes
on 8 cores and 200 CPU minutes in all, and must stay within 45 minutes (review R29). The
aim is not met with the fast tuning path either: the spec phase alone takes about an hour.

## 1. The measured run

CI run of commit ce83cd9 (fresh clone in ../kawvo-ci, empty HOME, `.ci/run` started
2026-12-26 17:09 UTC, 8 cores). Up to three other ngspice processes (the bench studies of
section 4 and a recorded search) shared the machine during its spec phase, so its minutes
are high by roughly a quarter. Install, build, `make test` and the three block
configurations took 4 minutes; the kawvo spec phase started at 17:13. The table is read
from that run's folders (build/signoff/kawvo/spec: each job's first and last file), in
wall minutes of jobs that each held one core, at 18:27 UTC with the search jobs still
running.

| bench | jobs | serial runs per job | wall minutes, all jobs | longest job, min |
|---|---|---|---|---|
| search | 4 | the 16-cycle search (about 15 us, d_cosim), each trial's code held 2 us at reltol 1e-5, 2 band runs | over 133 | over 36 |
| kvco | 4 | 3 wake-ups with the control stepped live, reltol 1e-5 | 100.9 | 26.4 |
| tune | 4 | 2 wake-ups with the codes stepped live, 7 us each, reltol 1e-5 | 96.9 | 24.8 |
| model | 4 | .ac, DC sweep, 6 driven runs, 3 transistor runs, model runs and the model's 128-cycle search | 96.1 | 24.3 |
| pn | 4 | 6 transients and .noise | 34.3 | 8.8 |
| pd | 4 | 2 transients of 1.2 us with the logic as kit cells | 28.3 | 7.4 |
| osc | 22 | 1 of 1.0 us at 50 ps | 27.5 | 1.7 |
| wake | 8 | 1 of 1.3 us | 20.7 | 2.8 |
| flow | 1 | ORFS to a routed block, timing at two corners | 4.0 | 4.0 |

wakef (one 8.3 us run, reltol 1e-5: 8.5 CPU minutes at ss_cold in a one-corner run),
codestep (13.5 us, reltol 1e-5: about 14 CPU minutes at tt), stress, tpole, bank and loop
had not all finished at that time. The kvco bench was then changed (commit 9dc03ed, section
4): one wake-up per control value with codes 8 and 15 stepped on, at the default tolerance,
15.6-17 CPU minutes a corner in one-corner runs.

## 2. Before this run

The CI run of dab3c46 (the bias before the fast tuning path) took 96 min 55 s and 565 CPU
minutes: kvco 88.9, tune 87.3, search 84.1, wakef 68.8, model 54.7, codestep 28.5, pn 22.8,
osc 17.8, pd 16.7, wake 14.3 CPU minutes. Its faults phase took 29 minutes, most of it the
bank fault's four model benches.

## 3. What the fast tuning path changed, and what is left

- **wakef**: the bypass now ends 0.3-0.5 us after release, so the segments went from 4.5 to
  1.6 us and the run from 20.3 to 8.3 us (about 8.5 CPU minutes a corner at ss_cold,
  against 17.5).
- **The bank fault** is caught by model_reach, a .ac fit of the model's tank (about 0.5
  CPU minutes a corner), instead of the whole model bench (14 minutes a corner).
- **tune and kvco** step codes and controls inside one wake-up, but the 7 us runs outlast
  the tail gate filter's 3.6 us and solve at reltol 1e-5 (at 1e-3 the late codes read up to
  0.05 MHz low at ss_cold). Under the shared machine they took as long as the 65 wake-ups
  at 1e-3 did before. The code-stepped kvco of section 4 runs at the default tolerance.
- **The search** now also holds each trial's code for a settled reading (review R25) at
  reltol 1e-5, which made it the longest job; from commit 9dc03ed each code is held once.
- **codestep** steps five times with 2.5 us segments (three of the slowest fitted time
  constant of the bit-3 recovery at tt, about 0.5 us with the 4 um pull-up at L 0.5).
- Left to cut: the search's settled run (at the search's own tolerance it would also
  remove the step difference in its comparison), tune at the default tolerance with a
  shorter run, the model bench's five C(vctrl) runs (one run with control steps now reads
  the same only if the attenuator's small residual is allowed for, section 4), and
  the pd bench's 4 minutes a corner of kit-cell logic.
- On 2 cores this CI would need about three times its 8-core wall time, over the
  120-minute limit.

## 4. Step size of the transient benches

The tune bench's run (code 8 at 0.3 V and at 1.5 V, woken at 2 ns, frequency from the
rising zero crossings of v(tankp) - v(tankn) over 750-820 ns) was run once for each step,
at tt on the extraction of 0ba9838, through `signoff sim` of a configuration under build/.
The tran step is also the largest internal step and the print step. CPU is the user time
of the whole `signoff sim`. The table gives each run's frequency in MHz and its CPU
seconds.

| step | trap 0.3 V | CPU s | trap 1.5 V | CPU s | gear 0.3 V | CPU s | gear 1.5 V | CPU s |
|---|---|---|---|---|---|---|---|---|
| 2.5 ps | | | 403.9599 | 489 | | | | |
| 6.25 ps | 383.6786 | 206 | 403.9608 | 212 | 383.6544 | 187 | 403.9341 | 185 |
| 10 ps | | | 403.9467 | 134 | | | | |
| 12.5 ps | 383.6574 | 107 | 403.9320 | 110 | 383.5692 | 104 | 403.8352 | 103 |
| 25 ps | 383.5644 | 59 | 403.8105 | 63 | 383.2249 | 62 | 403.4285 | 62 |
| 50 ps | 383.2089 | 37 | 403.4236 | 40 | 382.1405 | 43 | 402.2326 | 46 |
| 100 ps | 382.1074 | 29 | 402.2424 | 32 | 379.8127 | 46 | 400.0039 | 44 |

Against a quarter of its step, the trapezoidal rule reads -0.114 and -0.150 MHz at 25 ps,
-0.449 and -0.508 MHz at 50 ps and -1.457 and -1.568 MHz at 100 ps (0.3 V and 1.5 V). The
error follows the rule's phase error, -(w h)^2 / 12, to within about 15%, and is the same
in every run of a bench, so it moves every band by the same fraction. Gear is worse at
every step and no faster. tune, kvco and the search's band runs take 50 ps: their rows
hold margins of several MHz (tune_cover) or compare frequencies of one bench (kvco), and
the drift check compares two halves of one window. A tune run at ss_cold (750-820 ns) then
drifted 0.083 MHz at most between its halves (limit 0.1 MHz) against 0.087 MHz at 25 ps.
The osc bench takes 50 ps over 600-1000 ns: at ss_hot it read the carrier 0.38 MHz lower
and the tail's margin 1.1 mV lower than at 20 ps over 900-1300 ns, with swing, duty and
power unchanged to the fourth digit, in 48 against 129 CPU s.
The model bench's driven runs for C(vctrl) (review R24) take 50 ps and keep only the
shape: at ss_cold (runs of dab3c46's decks at 12.5 ps, 134-141 CPU s each) 50 ps read C
7.5 fF low at 0.3 V and 5.4 fF low at 1.5 V, and the span from 0.3 to 1.5 V 2.1 fF of
892.5 fF (0.23%) smaller.

The window could not move earlier. At 550-620 ns, the 1.5 V runs of tune at ss_cold still
drifted 0.30-0.52 MHz between the window's halves, and one kvco run 0.105 MHz.

wakef and codestep solve to reltol 1e-5 with trtol 700 at 50 ps (doc/failures.md items 56
and 57). At tt the wakef run at 12.5 ps (52 CPU min) gave ferr_mhz 0.108 against 0.071 at
50 ps.

The fast tuning path's bench changes, each shown once against the old form on one run:

- osc window 600-1000 ns to 700-1000 ns: fdiv moved by at most 0.005 MHz at the four
  corners (posts rerun on the waveforms of the same one-corner runs); at ff_hot_lowv, code
  0, the carrier still recovered from the end of the bypass at 600 ns (doc/crossings.md).
- wakef's segments 4.5 to 1.6 us: every release still settles within 0.011 MHz by 1 us
  (one-corner runs at the four corners).
- kvco with the control stepped live (commit ce83cd9): at ss_cold and 1.4 V it read up to
  0.11 MHz under a wake-up at 1.4 V, because each 0.1 V step leaves vdiv 0.3-1.1 mV behind
  0.35 vctrl (the attenuator's ratio at 1 MHz stands 0.8% under its DC ratio at ss_cold,
  and that remainder settles with about 85 us). The kvco bench of commit 9dc03ed wakes once
  per control value and steps codes 8 and 15 on: var_pct 8.33% at tt and 12.79% at ss_cold
  (one-corner runs), against 8.38% and 13.14% for the live control steps in the CI run of
  ce83cd9 and 12.7% at ss_cold with 33 wake-ups in the CI run of dab3c46.
- tune with the codes stepped live, code 8 held 1.5 holds, reltol 1e-5: against the old
  deck's 32 wake-ups on the same circuit, every band end within 0.021 MHz at tt (old deck
  at reltol 1e-5) and 0.041 MHz at ss_cold (old deck at its default tolerance), one-corner
  runs; cover_mhz 7.275 against 7.264 (tt) and 7.909 against 7.903 (ss_cold). At reltol
  1e-3 the live-stepped run's late codes read up to 0.05 MHz low at ss_cold.

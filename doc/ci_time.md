# CI time

Wall time of the sign-off run that CI makes (`signoff run signoff/kawvo.toml` on 8 cores),
estimated from one-corner runs; no whole run was made. CI aims at 30 minutes
(specification, part 2).

## How signoff schedules a run

- A job is one run of a bench: bench x corner x `at` value x mismatch sample. A deck's own
  serial runs (the loops of its `.control`) stay in one job: one ngspice process, one core.
- Each `[[fault]]` reruns its row at every corner in a copy of the project: pd four times
  (`ladder_foot_missing`), rtl once (`final_sum_against_t`).
- `signoff run -j CORES` spreads the jobs over the cores (CI: 8). The run takes at least
  the larger of total CPU / 8 and its longest job. A bench that no row names (cv, reach) is
  not run.

## Jobs per corner

`signoff sim signoff/kawvo.toml BENCH --corner C --samples 0`, 25 Dec 2026, on the working
trees between a17343c and c76ed16 (bias of c76ed16 for kvco); one or two runs of these at
a time beside other runs (load average 2.1-4.9 on 8 cores). Core: schematic before 10:22,
extracted (build/pex) after.

| bench | jobs per corner | serial runs per job | wall time per job | run (corner, core) |
|---|---|---|---|---|
| tune | 1 | 32: codes 0-15 at 0.3 and 1.5 V, 1.17 us each | 46.8 min | ss_cold, extracted, 10:43-11:30 |
| kvco | 1 | 33: codes 0, 8, 15 at 0.4-1.4 V, 1.17 us each | 49.2 min | tt, extracted, 10:46-11:36 |
| search | 1 | search to done (15.35 us at 50 ps), then 2 band runs | 23.1 min (band runs of 0.92 us) | tt, schematic |
| osc | 3 (code 0, 15, 8), and 10 samples at tt | 1: 1.3 us at 20 ps | 3.7 / 1.8 / 2.0 min | tt, schematic |
| wake | 2 (code 0, 15) | 1: 1.3 us at 25 ps | 1.75 min (code 0) | tt, extracted |
| pn | 1 | transient and .noise | 2.2 min | tt, extracted |
| stress | 1 | 1: 0.5 us at 50 ps | 0.4 min | tt, extracted |
| pd | 1 (85 C) | 1 us in power-down | 0.15 min | tt, extracted |
| loop | 1 | .ac | 0.03 min | tt |
| rtl | 1 (no corners) | Icarus | 0.05 min | |

The same deck ran within 10% of tt at ss_cold, ss_hot and ff_hot (settling runs of 1.2 us:
72-87 s each), so one figure stands for every corner below. A macro run costs 56-67 s per
microsecond on the schematic core (tune and kvco at 0.92 us, tt) and 73-76 s on the
extracted core (1.17 us, tt and ss_cold): about 1.2 x. The figures printed by these runs:
tune at ss_cold cover_mhz 7.88, drift_mhz 0.011; kvco at tt var_pct 7.58, drift_mhz 0.0013.

## Whole run, 8 cores (estimate)

Jobs as above, 64 in all; the schematic figures of osc and search times 1.2 for the
extracted core.

| | minutes |
|---|---|
| total CPU (kvco 197, tune 187, search 113, osc 60, wake 14, pn 9, the rest 4) | 583 |
| longest job (kvco) | 49.2 |
| bound: max(CPU / 8, longest job) | 73 |
| jobs started in configuration order | 83 |
| jobs started longest first | 75 |

The 30-minute aim is missed by a factor of about 2.5. Before review R16 (tune and kvco read
at 340-420 ns, tune with its 16 runs at 0.9 V, the search to 17.5 us) the same sum on the
schematic core gives about 320 CPU minutes, 40 minutes: CI measured 42.

## What is left to cut

- **The bias's settling** (bias.spice). The window of tune, kvco and the search's band runs
  (1100-1170 ns) is where the carrier is within 0.1 MHz of its settled value at every
  locked corner; ss_cold sets it, through vbp (the replica's PMOS gate bias: 32 mV off at
  0.85 us, tau about 0.37 us) and, at code 0, vmid (tau about 0.35 us). Where neither node
  matters (tt, code 15) the carrier is within 0.1 MHz by 0.55 us, on the varactor gate
  nodes' own tau of 0.1 us. With vbp and vmid that fast the window could start at about
  0.6 us: tune and kvco would fall to about 27 minutes a job and 220 CPU minutes together
  (from 384), and osc's 900-1300 ns window could move forward too.
- **Starting each run awake.** Every run wakes from power-down and spends 94% of its time
  settling. A run started at the running operating point (pd low from the start, bias in
  its filtered state) with the specification's 1 mV seed would need only the carrier's
  growth and the AC-coupled nodes' settling, and would measure the filtered state that the
  transmitter sees; not tried: the seed across the coil must first be made a consistent
  initial condition (doc/failures.md, item 10).
- **tune and kvco are single jobs of 47-49 minutes.** Their rows carry no `at` (locked) and
  benches share no results, so signoff cannot split them: the run cannot end before they do
  whatever the cores. Only shorter runs shorten them.
- **The search**: 15 us of logic time is the 16-cycle search itself (6 windows of 16
  reference cycles, 4 settling cycles each), at about 82 s of CPU per microsecond with
  d_cosim; it now starts at 0.6 us and stops when done rises (17.5 us before). At about
  28 minutes a corner it is the longest job once tune and kvco are short.
- **Order**: if signoff starts jobs in the order of the configuration, tune, kvco and search
  first would save about 8 minutes (83 against 75 above).
- **signoff/core.toml** (the drawn core, kind analog) adds its own DRC, LVS, extraction and
  benches to CI; not counted here.

# CI time

Wall time of CI (`.ci/run`) on 8 cores, and what each bench costs. CI aims at 30 minutes
(specification, part 2).

## 1. The measured run

CI run of commit f7474ac (fresh clone, empty HOME, 2026-12-25 11:44-12:49 UTC, 8
cores, extracted core): 64 min 54 s in all; `signoff run signoff/core.toml` about 1 min;
`signoff run signoff/kawvo.toml` 63 min 21 s (spec 3801 s, faults 9 s); 435 CPU minutes.
The table below is read from that run's folders (build/signoff/kawvo/spec: each job's
first and last file).

| bench | jobs | serial runs per job | CPU minutes, all jobs | longest job, min |
|---|---|---|---|---|
| kvco | 4 | 33 transients of 0.82 us | 139.8 | 35.5 |
| tune | 4 | 32 transients of 0.82 us | 135.0 | 34.5 |
| search | 4 | the search (about 15 us, d_cosim) and 2 band runs of 0.82 us | 92.4 | 25.4 |
| osc | 22 (3 codes x 4 corners, 10 mismatch samples) | 1 of 1.3 us | 45.9 | 2.3 |
| wake | 8 (2 codes x 4 corners) | 1 of 1.3 us | 13.3 | 1.9 |
| pn | 4 | 3 transients and 4 .noise | 8.9 | 2.3 |
| stress | 4 | 1 of 0.5 us | 1.6 | 0.4 |
| pd, loop, rtl | 9 | | 0.4 | 0.1 |

signoff started tune and kvco first and the search jobs only after about 38 minutes; the
run then waited 25 minutes on them. Total CPU over 8 cores is 55 minutes, so no order of
the jobs brings this run under about 55 minutes.

## 2. Before this run

The landed circuit's CI took 42 minutes on the schematic with tune and kvco at 340-420 ns.
The settled window that review R16 asked for first sat at 1100-1170 ns, which with the
extracted core gave an estimate of about 95 minutes (tune and kvco about 64 minutes a
job); the faster bias (doc/failures.md item 40) brought the window to 750-820 ns.

## 3. What is left to cut

- **The wake-up settling** sets the length of 65 of the 89 transient runs: the varactor
  gate nodes (2.25 kOhm x 22 pF after the kick-start's common-mode step) and vbp settle
  for about 0.75 us. A kick that leaves the tank's common mode where it runs, or gate
  nodes precharged to their running value, would let the window start near 0.35 us:
  tune and kvco would fall to about half.
- **The search**: 15 us of logic time is the 16-cycle search itself (6 windows of 16
  reference cycles); about 23 minutes a corner.
- **Order**: the search jobs started last; started with tune and kvco they would end the
  run near the 55-minute CPU bound.

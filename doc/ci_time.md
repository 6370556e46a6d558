# CI time

Wall time of CI (`.ci/run`) on 8 cores, and what each bench costs. CI aims at 30 minutes
(specification, part 2).

## 1. The measured run

CI run of commit a059316 (fresh clone, empty HOME, 2026-12-25 17:19-18:28 UTC, 8 cores,
extracted core): 68 min 23 s in all (431 CPU minutes); install, build and `make test`
about 1 min; `signoff run signoff/core.toml` about 1 min; `signoff run
signoff/kawvo.toml` 67 min 9 s: spec 3367 s, faults 662 s (the bank fault rebuilds the
layout and its extraction, then reruns the model bench at the four corners; the ladder
fault reruns pd). The table is read from that run's folders (build/signoff/kawvo/spec:
each job's first and last file).

| bench | jobs | serial runs per job | CPU minutes, all jobs | longest job, min |
|---|---|---|---|---|
| kvco | 4 | 33 transients of 0.82 us | 116.2 | 30.0 |
| tune | 4 | 32 transients of 0.82 us | 111.5 | 28.4 |
| search | 4 | the search (about 15 us, d_cosim) and 2 band runs of 0.82 us | 78.2 | 21.3 |
| osc | 22 (3 codes x 4 corners, 10 mismatch samples) | 1 of 1.3 us | 38.1 | 1.9 |
| model | 4 | .ac (29 points), DC sweep, a driven run of 1.1 us, the transistor run of 1 us, model runs and the model's 128-cycle search (82 us, d_cosim) | 21.4 | 5.5 |
| pd | 4 | 2 transients of 1.2 us with the logic as 306 kit cells | 14.6 | 3.9 |
| wake | 8 (2 codes x 4 corners) | 1 of 1.3 us | 10.9 | 1.4 |
| pn | 4 | 3 transients and 4 .noise | 7.8 | 2.1 |
| flow | 1 | ORFS (sky130hd) to a routed block, and its timing at two corners | 2.4 | 2.4 |
| stress, loop, rtl | 9 | | 1.4 | 0.3 |

signoff again started tune and kvco first (17:20) and the search jobs last (from 17:55);
the spec ended with the search at 18:16. With faults the run adds 11 minutes.

The run before it (commit 69ab403, the same benches without the follower's new zero
resistor) took 73 minutes for the spec phase while other work shared the machine; its
figures are not used here.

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
  spec phase near the CPU bound (about 54 minutes for 431 CPU minutes on 8 cores).
- **Faults**: the bank fault's model runs (about 6 minutes a corner after a 1-minute
  rebuild) and the ladder fault's pd runs (about 4 minutes a corner) add 11 minutes.

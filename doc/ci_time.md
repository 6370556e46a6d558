# CI time

Wall time of CI (`.ci/run`) on 8 cores, and what each bench costs. CI aims at 30 minutes
on 8 cores and at most 200 CPU minutes in all (specification, part 2; review R21). The
aim is not met: the run below took 96 min 55 s and 565 CPU minutes (555 user, 10 system).

## 1. The measured run

CI run of commit dab3c46 (fresh clone, empty HOME, 2026-12-26 08:19-09:56 UTC, 8 cores; the
core, buffer and divider extracted, the bias schematic): 96 min 55 s in all; install, build,
`make test` and the three block configurations (core, buf, div) about 3 minutes;
`signoff run signoff/kawvo.toml` about 94 minutes: spec 3914 s, faults 1729 s (the bank
fault rebuilds the layouts and their extractions, then reruns the model bench at the four
corners, two at a time, 14 minutes each; the ladder fault reruns pd; the logic fault
reruns the Icarus bench). Two ngspice runs of 2.3 minutes outside CI (the step check of
section 4) shared the machine at the start of the spec phase, and the model records'
four processes (`make model-records`' second half) its last 8 minutes of the faults.
The table is read from that run's folders (build/signoff/kawvo/spec: each job's first and
last file), in wall minutes of jobs that each held one core.

| bench | jobs | serial runs per job | CPU minutes, all jobs | longest job, min |
|---|---|---|---|---|
| kvco | 4 | 33 transients of 0.82 us at 50 ps | 88.9 | 23.8 |
| tune | 4 | 32 transients of 0.82 us at 50 ps | 87.3 | 22.7 |
| search | 4 | the search (about 15 us, d_cosim) and 2 band runs of 0.82 us | 84.1 | 22.3 |
| wakef | 4 | 1 of 20.3 us (four releases), reltol 1e-5 | 68.8 | 17.5 |
| model | 4 | .ac, DC sweep, 6 driven runs, 3 transistor runs, model runs and the model's 128-cycle search | 54.7 | 13.8 |
| codestep | 4 | 1 of 8.5 us, reltol 1e-5 | 28.5 | 7.4 |
| pn | 4 | 3 transients, 6 probe runs and .noise | 22.8 | 5.9 |
| osc | 22 (3 codes x 4 corners, 10 mismatch samples) | 1 of 1.0 us at 50 ps | 17.8 | 1.0 |
| pd | 4 | 2 transients of 1.2 us with the logic as 306 kit cells | 16.7 | 4.4 |
| wake | 8 (2 codes x 4 corners) | 1 of 1.3 us | 14.3 | 1.9 |
| flow | 1 | ORFS (sky130hd) to a routed block, and its timing at two corners | 2.9 | 2.9 |
| stress, loop, rtl | 9 | | 1.8 | 0.4 |

The spec phase holds 489 CPU minutes over 65.2 minutes. signoff started tune and kvco
first, the search and model jobs after them and wakef and codestep last, so wakef (17.5
minutes a job) set the end of the phase.

## 2. Before this run

The CI run of fedca89 (the same circuit and benches but for the model bench) took 79 min
37 s and 518 CPU minutes: the model bench's C(vctrl) from driven runs and its transistor
runs at the band's corners (review R24) add 28 CPU minutes to the spec phase and as many
to the bank fault, whose wall time went from about 14 to 29 minutes. A CI run of 12338ff
(the same circuit) gave the same figures as fedca89 but took 113 minutes and 617 CPU
minutes while up to ten other ngspice processes shared the machine: the CPU minutes of one
run are only comparable on an otherwise idle machine.
The CI run of a059316 took 68 minutes and 431 CPU minutes. Since then tune, kvco and the
search's band runs moved from 25 to 50 ps (about 20% less under a full machine), and osc
from 20 ps over 1.3 us to 50 ps over 1.0 us (38 to 18.5 CPU minutes). The new benches
wakef and codestep (review R18-R20) add 108 CPU minutes, the pn bench's probe runs (R22)
14, and the faster vmid and the drawn buffer and divider a few percent on every transient.

## 3. What is left to cut

- **tune and kvco** (176 CPU minutes): 65 wake-ups of 0.82 us a corner, of which 0.75 us
  is settling. A live code step settles to within 0.06 MHz in 400 ns (codestep), so one
  wake-up per control end for tune, stepping the codes live, and one per control value
  for kvco, stepping codes 0, 8 and 15, would take about 16 and 19 us a corner against 26
  and 27 us. The window cannot start earlier with the present bias (section 4): at
  ss_cold the 1.5 V runs still move 0.3-0.5 MHz between the halves of a window at
  550-620 ns, while vbp and the taps settle.
  A deck of that scheme (under build/, not a bench) ran once at ss_cold: control 0.3 and
  1.5 V, codes 0 to 15 stepped every 470 ns, each read over the 70 ns that end 470 ns after
  its step, 50 ps. At reltol 1e-3 each run took 6.1-6.3 CPU minutes (12.4 for the corner
  against 23.6 for the tune job); codes 0-7, read before the bypass opened, agreed with the
  CI run's tune figures within 0.05 MHz, and codes 8-15, read after it, lay 0.14-0.42 MHz
  (0.3 V) and 0.15-0.21 MHz (1.5 V) lower. At reltol 1e-5 (7.9-8.1 CPU minutes a run,
  0.3 V only) codes 8-15 lay up to 0.15 MHz (ss_cold) and 0.25 MHz (tt) below codes 0-7's
  offset. These codes were read inside the 5 us recovery of vvar that each step starts once
  the bypass is open: the running bench (datasheet section 6.3) reads the settled carrier
  within 0.036-0.104 MHz of the tune window at 0.3 and 1.5 V. A tune bench of this kind must
  read every code either before the bypass opens or after it settles.
- **Settled starts** for tune, kvco and the search's band runs were tried once (decks under
  build/exp, not kept; tt and ss_cold, code 0 at 1.5 V and code 15 at 0.3 V, 50 ps): the
  macro started running from its operating point (pd low from t = 0, so the bypass timer has
  run down and every filter sits at its DC value) and a bench current of 1 mA for 1 ns
  across the tank kicked the oscillation. None reached a settled window sooner than the
  wake start at every corner:
  - bypass open (the timer's operating point): the slices' charge at the onset of
    oscillation pulls vvar 0.12-0.15 V below the follower, and while running it comes back
    through the 100 kOhm with a time constant of about 5 us; the carrier rose 2.5 MHz (tt)
    and 3.7 MHz (ss_cold) over 2.4 us;
  - vvar held at the follower's output through a 100 Ohm bench switch for the first 150 ns:
    vvar still lay 13-30 mV below the follower after release, because the amplitude grows
    on while vbp settles (running, vbp sits 0.07-0.08 V above its operating point, time
    constant 0.15 us); at reltol 1e-5 the carrier still crept 0.013-0.02 MHz per 100 ns at
    3 us;
  - bypass closed at the start (the timer's capacitor set to vdd by `.ic`): the follower
    slews the onset charge at its 30 uA; settled within 0.02 MHz by 0.5 us at tt and by
    1.1 us at ss_cold, against the wake start's 0.75 us.
  A start that saves time needs a vbp and a vvar whose running values are known before the
  run, or a follower that takes the onset charge in well under 100 ns.
- **kvco** could step the control live while the bypass holds (2.6 us at the least after a
  release, wakef): two wake-ups a code of six and five control points at about 0.2 us each
  would take about 4 us a code against 9 us, some 50 CPU minutes less in all; not built.
- **wakef** (69 CPU minutes): four segments of 4.5 us, set by the bypass's 2-4 us.
  Separate runs per case would cut the wall time, not the CPU time.
- **The search** (84 CPU minutes): the 16-cycle search itself, about 15 us a corner.
- **Faults** (about 29 minutes of wall time): the bank fault's four model runs after a
  rebuild, two at a time, and the ladder fault's four pd runs. The bank fault is caught by
  cal_model, which needs the model's fit and its search but not the band's corners; a fit
  whose five driven runs share one wake-up could not be made (doc/failures.md item 59).
- **model** (55 CPU minutes): 14 minutes a corner, of which the R24 runs (five driven runs
  at 50 ps and two transistor runs at 20 ps) take about 7.
- KLU in place of the sparse solver saved 7% on one osc run (52.5 against 56.4 s at tt),
  and is not used.
- On 2 cores the present run would need about 285 minutes, over CI's 120-minute limit.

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

.. ----------------------------------------------------------------------------
.. design_review.rst: the findings of Kawvo's reviews and what covers them
.. ----------------------------------------------------------------------------

Kawvo design review table
=========================

Every finding of the reviews: the plan's first review (R1-R9), its second review (cases
1-5), the review of the first landed circuit (R10-R17), findings R18-R24 of the review of
the whole built specification, R25-R29 of the review of the bias repair and the drawn
buffer and divider, R30-R33 of the review of the fast tuning path (made after it was
built, on the working tree, with one-corner runs and decks of the reviewer's own), and R34
of the datasheet. Severity: *high* breaks a binding row or the part's function at some
corner; *medium* breaks a required showing (stability, a figure's validity) or a
reliability limit; *low* narrows a margin.

Runs named below:

- **full run**: ``signoff run signoff/kawvo.toml`` and ``signoff run signoff/core.toml`` in
  the CI run of f7474ac (fresh clone, empty HOME, 2026-12-25 11:44-12:49 UTC), every locked corner, the
  core drawn and extracted (merged-finger Magic extraction), the other blocks schematic.
- **final run**: ``signoff run`` of both configurations in the CI run of a059316 (fresh
  clone, empty HOME, 2026-12-25 17:19-18:28 UTC, SIGNOFF PASS), the same corners and netlists, with the
  model bench, the logic's flow and the pd bench with the logic as kit-cell transistors.
  Rows whose figures did not move since f7474ac keep that run's name.
- **CI run of dab3c46**: ``.ci/run`` in a fresh clone with an empty HOME, 2026-12-26
  08:19-09:56 UTC, every locked corner, the core, buffer and divider drawn and extracted,
  the bias schematic; SIGNOFF PASS for the four configurations (doc/ci_time.md). R18-R24
  name this run. It repeats every figure of the CI run of fedca89 (2026-12-26 from 01:07
  UTC), whose circuit is the same, and adds the model's row model_band_ends.
- **one-corner runs of the fast tuning path**: ``signoff sim`` of one bench at one or
  more corners on the working tree of 2026-12-26 (after commit 1103fec) with the final bias
  of R25-R29, extracted core, buffer and divider; named with their corners. R25-R33 name
  these runs and the CI run of the commit that lands them.
- **crossings**: ``make crossings`` and ``make mismatch-ss-cold`` (records/crossings.toml,
  extracted core), recorded in doc/crossings.md.
- **one-corner run**: ``signoff sim`` of one bench at one corner while the repair was made,
  named with its corner; doc/failures.md keeps the figures before each fix.

.. list-table::
   :header-rows: 1
   :widths: 8 24 6 24 20 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Figure (run)
   * - R1
     - The 10 uA reference keeps feeding the NMOS diode in power-down (>= 10 uA against
       1 uA), or drives the iref pin far off if the diode opens.
     - high
     - The system's reference is off in power-down; the bench models it as a pfet_01v8
       source gated by pd; the diode gate is held at vss and the iref pin's path opens.
     - pd bench: supply, iref, vctrl and code-pin currents, the iref pin's voltage.
     - pd.idd_ua 0.115 uA at ff_hot, 0.015 uA at tt (row 1 uA); iref pin 1.889 V in power-down at ff_hot (the pin floats to the supply once its path opens; the system source is off) (full run)
   * - R2
     - With the varactor's source and drain on vctrl nothing tunes below about 0.75 V.
     - high
     - Gates AC-coupled to the tank and biased at 0.35 x vctrl; taps from
       threshold-tracking followers near vdd; three slices staggered by tap.
     - cv bench (``make review-runs``, tt and ss_cold); kvco bench, every corner.
     - kvco.var_pct 6.9-12.7% over the four corners (row 30%, met; 37.7% before the settling repairs, doc/failures.md items 11 and 40) (full run); cv not run again on the drawn core
   * - R3
     - The planned range misses 390-410 MHz at the cap corners; code 8 sits above
       mid-range.
     - high
     - Bank LSB about 0.17 pF, code 0 at 1.5 V above 441 MHz and code 15 at 0.3 V below
       361 MHz at tt; the fixed MIM sized on the extracted core.
     - tune bench prints every band's ends at every corner; row tune_cover.
     - tt: code 0 at 1.5 V 455.5 MHz, code 15 at 0.3 V 354.2 MHz; code 8 at 0.9 V 393.7 MHz (osc); tune.cover_mhz 6.89 MHz worst (ff_hot) (full run)
   * - R4
     - The 16-cycle search's pick can sit half a step plus a count from 400 MHz, beyond a
       band's reach about 0.9 V.
     - high
     - Each band reaches at least 7 MHz each side of its 0.9 V point (planned); final
       nearest-of-two step.
     - search bench prints code, counts, f_lo, f_hi; reach bench (``make reach``) prints
       each band's reach about 0.9 V.
     - search.margin_mhz 6.27 MHz worst (ss_hot); codes 7 (tt), 4 (ss_cold), 3 (ss_hot), 10 (ff_hot) (full run); make reach not run on the drawn core
   * - R5
     - The 1 mV seed has died before the tail conducts; the start rests on solver residue.
     - high
     - Fast-start bias and a kick-start clamp whose release leaves a differential kick.
     - wake bench, no seed at all: t90, buf, first gain and the amplitude then.
     - wake.t90_ns 30.3-176.1 ns, wake.buf_ns 32.2-177.6 ns over the corners and codes 0 and 15; first gain 1.0-55.2 ns after release (full run)
   * - R6
     - At ss, 1.71 V, -40 C the DC-coupled stack leaves the tail no headroom.
     - high
     - PMOS pair AC-coupled and replica-biased in its own well; short-L PMOS.
     - osc bench at ss_cold: tail margin and amplitude; row tail_saturation.
     - ss_cold, code 8: tail margin 136.3 mV, amplitude 1.05 V peak differential (full run); tail_saturation 72.8 mV worst (ss_hot)
   * - R7
     - The logic clocks in power-down; a wait on div_clk never ends without it.
     - high
     - pd synchronised, clk_ref gated by the kit's ICG, reference-cycle timeouts with
       error and the old code.
     - Icarus cases "PD mid-search" and "no div_clk" (rtl bench); the pd bench with
       kawvo_cal as kit-cell transistors (Yosys, 306 cells, 50 flip-flops), clk_ref
       running at 10 MHz, pd high, codes 0000 and 1111 held by the logic.
     - rtl.failures = 0 (full run); pd.idd_ua 0.223 uA at ff_hot (logic 0.109 uA of it;
       0.030 uA with clk_ref stopped, a one-corner run: the rest is the clock gate's
       input toggling), 0.093 uA at tt (final run)
   * - R8
     - A model fitted on the bare tank leaves out the pair, buffer and wires (1.3-1.6%).
     - high
     - Parameters from the whole macro in the model bench's own runs: .ac admittance of
       the tank port with the coil removed (C per code, C(vctrl)), a DC sweep (the tanh's
       vlim) and the tank port driven at 0.8 and 1.2 V peak after a wake-up (the
       large-signal C at the running amplitude, gl and isat); never the compared
       oscillation. A fit at the DC point ran 1.6% slow and the DC sweep sees only the
       DC-coupled NMOS pair (doc/failures.md items 45, 46).
     - model bench at every corner: prints each parameter with its simulation, the
       transistor and model frequencies at code 8, 0.9 V, and the model's 128-cycle search;
       rows model_match and cal_model; the planted fault bank_unit_half_size.
     - model.err_pct 0.176-0.237% (row 1%), cal_ferr_mhz 0.82-2.03 MHz (row 4 MHz); dcls
       -0.10 to -0.16 pF (1.2-1.8% of C); the fault misses by 14.2 MHz at ff_hot (final run)
   * - R9
     - A tap at vdd with the gate swing puts about 2.0 V on a slice's oxide.
     - medium
     - Top tap below vdd by the swing's excess; no oxide above 1.98 V at any corner.
     - stress bench, code 0, control 0.3 V; the project's row gate_oxide.
     - ff_hot: slices 1.44, 1.58, 1.72 V; worst slice 1.83 V (ss_cold); stress.vox_max_v 1.919 V worst (ss_cold, the off bank switch) against 1.98 V (full run)
   * - second review 1
     - With vctrl on the gates no step can sit above vdd - \|Vtp\|.
     - high
     - As R2: the gates see 0.35 x vctrl and the taps track the slices' threshold.
     - As R2.
     - As R2.
   * - second review 2
     - Off bank switches biased at vdd see 2.3-2.45 V of gate oxide.
     - medium
     - The off nodes are biased at vmid (a follower on Vk1, about 1.0-1.25 V).
     - stress bench: vox_bank_v, inside the row gate_oxide.
     - off bank switch 1.919 V at ss_cold, 1.668 V at ff_hot (full run)
   * - second review 3
     - The pd bench leaves out the logic, which clocks in power-down.
     - high
     - The logic stops clk_ref at its first gate (the kit's ICG); the pd bench simulates
       the synthesised logic as kit-cell transistors.
     - pd bench (row pd_current, every pin of macro and logic, the logic's share printed).
     - pd.idd_ua 0.223 uA worst (ff_hot), logic_ua 0.109 uA there (final run)
   * - second review 4
     - A short pd pulse inside a window loses counts and ends with a wrong band.
     - high
     - pd is captured asynchronously while busy; any pulse aborts with error and the old
       code.
     - Icarus cases: a 2 us and a 40 ns pulse mid-search (rtl bench).
     - both abort with error and the old code (full run, rtl bench)
   * - second review 5
     - When the SAR ends at 0000, code 0 is compared on a count never taken.
     - medium
     - The final step counts both codes in every search.
     - Icarus cases, f(0) = 404.5 and f(1) = 399.6 MHz, first and repeated search.
     - code 1, the nearer, both times (full run, rtl bench)
   * - R10
     - The replica's drop (10 uA x 32 kOhm) shrinks with the passives: 18 mV of tail
       margin at ss, 85 C, passives low.
     - high
     - The replica's current is Vk2 / Ra and its drop five matched units of the same
       res_high_po (2.5 x Vk2 at every resistor corner); 40 uA on 2 kOhm units.
     - osc bench at ss with passives low, -40 and 85 C (crossings); row tail_saturation.
     - ss with passives low: 100.7-119.8 mV at 85 C, 156.7-172.9 mV at -40 C (codes 15, 8, 0; crossings); 18 and 41 mV before; 72.8 mV worst at the locked corners (full run)
   * - R11
     - The 1 MOhm control divider is always connected: 1.7 uA in power-down at ff_hot,
       and the pd figure left it out.
     - high
     - 3 MOhm divider whose foot opens on pdb; a 600 kOhm wake divider only for the first
       2-4 us; pd.idd_ua sums every pin.
     - pd bench: each pin's current and the sum.
     - vctrl pin in power-down 4e-5 uA at ff_hot (1.645 uA before); running, 3 MOhm: about 0.5 uA at 1.5 V by design, not measured by a bench (full run for power-down)
   * - R12
     - The analog macro drew 0.61 uA (2.25 uA with every pin) of the 1 uA row, leaving the
       logic nothing.
     - high
     - L 0.5 or stacked devices wherever the full supply sits across an off device; the
       divider's stages behind a header; the iref path open in power-down.
     - pd bench; breakdown by block in benches/blocks/pd_split.sp
       (``make -f mk/blocks.mk blocks-pd-split``), recorded in doc/failures.md item 39.
     - 0.115 uA at ff_hot with every pin (2.25 uA before), of which the core 0.081 uA (doc/failures.md item 39) (full run); with kawvo_cal as kit-cell transistors 0.223 uA, the macro 0.1155 uA of it (final run)
   * - R13
     - The phase-noise estimate leaves out the tuning path: the gate node's noise, about
       -104 dBc/Hz through KVCO.
     - medium (stretch row)
     - 100 kOhm and 2 pF after the vvar follower with a DC servo, and 3 MOhm into the
       tail gate, each bypassed through the wake-up (tuning port -3 dB at 54-82 kHz);
       the pn bench adds the baseband term. Open: the carrier drifts after the bypass
       opens (doc/failures.md item 43), and the taps' noise is not in the estimate.
     - pn bench: tank term, baseband term and their sum, labelled an estimate.
     - pn at tt: tank term -136.9, baseband term -129.9, sum -129.1 dBc/Hz; -127.6 dBc/Hz worst (ff_hot); gate node 8.9 nV/rtHz at 1 MHz, K_vvar 51.0 MHz/V (full run); an estimate
   * - R14
     - The vvar follower's stability is not shown.
     - medium
     - A loop-gain bench of the follower with its real load, filter bypassed and in, at
       control 0.3, 0.9 and 1.5 V; the locked row vvar_loop_pm.
     - loop bench: loop.vvar_pm_deg at every corner.
     - loop.vvar_pm_deg 64.0 deg (ff_hot) to 72.2 deg (final run); with the zero resistor at 10 kOhm 61.9 deg worst over the crossings (ff_cold), was 57.9 deg (doc/crossings.md section 6)
   * - R15
     - tail_saturation read @m of a tail unit and gate_oxide inner nets of the tank, which
       an extraction renumbers or drops.
     - high
     - The osc deck holds its own copy of a tail unit, biased by E sources at the tail's
       node voltages, and reads its vdsat; gvp, gvn, ua0, ub0 are ports of kawvo_tank and
       nets of kawvo_core; every probed net is labelled in the layout.
     - osc and stress benches on the extracted core; benches/core.sp prints the probed
       nets' means.
     - tail_saturation and gate_oxide ran on the extracted core at every corner (72.8 mV, 1.919 V worst) (full run); core.sp prints the probed nets on the extraction (signoff/core.toml)
   * - R16
     - tune and kvco read before the bias settled (up to 0.6 MHz high); 0.9 V runs feed no
       row; the search started at 1 us and ran 2 us past done; CI 42 minutes.
     - medium
     - Faster bias (replica 40 uA, vmid 32 uA, gate resistors 2.25 kOhm) and a
       750-820 ns window; each run prints its half-window drift and fails above 0.1 MHz;
       reach runs in ``make reach``; the search starts at 0.6 us and stops at done.
     - tune.drift_mhz, kvco.drift_mhz, search.drift_mhz; CI wall time in doc/ci_time.md.
     - tune.drift_mhz 0.087 MHz worst (ss_cold), kvco.drift_mhz 0.011, search 0.058; CI 65 minutes on 8 cores, doc/ci_time.md (full run)
   * - R17
     - With resistors low the kick-start lets go before the tail conducts.
     - low
     - The release timer is a copy of a tail unit charging 0.17 pF: it lets go about
       30 ns after the tail conducts, at every passive corner.
     - wake bench at ss with passives low (crossings).
     - wake code 15: 154.9 ns at ss -40 C and 70.8 ns at ss 85 C with passives low (crossings); 122 ns and 85 ns on the schematic core when the timer went in (one-corner runs)
   * - R18
     - A pd pulse shorter than about 1 us did not restart the wake-up bypass; the carrier
       came back several MHz off for microseconds.
     - high
     - A 2 um PMOS on pdb charges the bypass timer's capacitor within about 10 ns of pd
       rising; the 2 MOhm still sets the 2-4 us.
     - wakef bench: full power-down and pd pulses of 20 ns, 300 ns and 1 us from a
       settled carrier; row wake_frequency; byp's asserted time after each release.
     - wakef.ferr_mhz 0.055-0.075 MHz (ff_hot worst); byp asserted 2.58-3.83 us after the
       20 ns pulse against 2.58-3.86 us after a full power-down (CI run of dab3c46)
   * - R19
     - The carrier drifted about 1 MHz over some 20 us after the bypass opened, through the
       slices' 0.26 uA of gate current in the 100 kOhm filter.
     - high
     - The 0.26 uA was ngspice's Newton error on the slices' gate charge (the kit models no
       gate current); the DC servo is removed, and the benches of the running carrier
       solve to reltol 1e-5 with trtol 700 (doc/failures.md items 56, 57).
     - wakef bench (row wake_frequency), and its print of the tune window against the
       settled carrier; running bench (make running-carrier): the same print at codes 0
       and 15, control 0.3 and 1.5 V.
     - the carrier stays within 0.075 MHz of its settled value from 1 us after release at
       every corner; the tune window reads 0.059-0.075 MHz above it (CI run of dab3c46);
       at tt and 12.5 ps, 0.108 MHz. make running-carrier at the four corners (runs of
       12338ff): the tune window 0.036-0.104 MHz above the settled
       carrier, within the 0.1 MHz aim but for code 0 at 1.5 V at ss_cold (0.102) and
       ss_hot (0.104), where the carrier still rises 0.003-0.006 MHz over the last
       microsecond toward it
   * - R20
     - A bank bit switched off took about 1.3 us to bias its switch off.
     - low
     - vmid's pull-up 96 uA with a follower three times as wide; the drawn 0.42 um bit
       pull-up stays (a 4 um one gave 0.003 MHz on the schematic core and is not drawn).
     - codestep bench: live steps 1000 to 0111 and back at 0.9 V; row code_settle.
     - codestep.ferr_mhz 0.004-0.055 MHz, ss_cold worst (CI run of dab3c46)
   * - R21
     - CI spent 431 CPU minutes (68 minutes on 8 cores); on 2 cores it would need about
       215 minutes against the 120-minute limit.
     - high (project)
     - tune, kvco and the search's band runs at 50 ps (the trapezoidal rule reads 0.45-0.5
       MHz low there, the same in every run); osc at 50 ps over 600-1000 ns. The wake
       window could not move earlier: at 550-620 ns the 1.5 V runs still drift 0.3-0.5 MHz
       between the window's halves at ss_cold. Not met: see doc/ci_time.md for each
       bench's CPU minutes and what is left to cut.
     - doc/ci_time.md from the CI run; the step study (doc/ci_time.md section 4).
     - 489 CPU minutes in the spec phase, 96 min 55 s and 565 CPU minutes in all on 8
       cores (CI run of dab3c46; 518 CPU minutes before the model bench's R24 runs): not
       met
   * - R22
     - The phase-noise estimate left out the varactor taps' noise (12.8-25.1 nV/rtHz at
       1 MHz on the slices' channel).
     - medium (stretch row)
     - The pn bench measures each tap's and the tail gate's sensitivity with a small probe
       current and adds their terms; every term is printed. Not fixed: the estimate then
       misses the stretch row at tt, ss_hot and ff_hot. Fixed with R26's rebuild: the
       ladder runs eight strings and the tap followers four times the current.
     - pn bench, every corner (stretch row phase_noise).
     - pn.l1m_dbc -125.47 (ss_cold) to -123.03 dBc/Hz (ff_hot), tt -123.9; taps 2 and 3
       -129.6 and -128.0 dBc/Hz at tt against the gates' -130.2 (CI run of dab3c46):
       stretch row missed. With the fast tuning path, the eight-string ladder and the wider
       tap followers (doc/failures.md items 63 and 64): -125.49 (ff_hot) to -128.0 dBc/Hz
       (ss_cold), taps 2 and 3 at -138.1 and -136.9 at tt (CI run of ce83cd9): met
   * - R23
     - Magic counts met4 over met3 across each MIM's own area (84.03 aF/um2), which capm
       shields in silicon; the fixed MIM was sized on that.
     - medium
     - ``make pex`` removes that term (scripts/mim_shield.py, with its tests) for every
       drawn block; the fixed MIMs went from 32.3 to 33.3 um squares.
     - doc/extraction.md: extracted against schematic capacitance per net, the rule, the
       runs; core bench (signoff/core.toml).
     - 2.22 pF of Magic's 4.90 pF in the core was this term, 0.26 pF across the tank;
       core_f0 377.1-412.3 MHz, code 8 at 0.9 V 392.9 MHz at tt (osc) (CI run of dab3c46)
   * - R24
     - The model's C(vctrl) is one cubic fitted at code 8: code 0 at 1.5 V reads 1.4%
       high and its KVCO variation 26.6% where the transistors read 7.4% (tt).
     - medium
     - cv1-cv3 are fitted on the tank port driven at the running amplitude, one wake-up at
       each control 0.3-1.5 V at code 8: the swing spreads each slice's step, which the
       .ac C does not see (doc/failures.md item 59). One cubic still serves every code.
     - model bench: the model against its own transistor runs at code 0, 1.5 V and code
       15, 0.3 V, every corner; row model_band_ends (1 %).
     - model.band_err_pct 0.203-0.281 %, ss_hot worst (CI run of dab3c46); at tt the
       .ac cubic had given 1.39 % and the model's KVCO variation 26.7 / 25.3 / 24.5 % at
       codes 0 / 8 / 15, the driven cubic 0.22 % and 7.1 / 7.8 / 8.6 % (one-corner runs);
       doc/model_records.md from the CI run's fits: the model's KVCO variation 6.5-14.5 %
       at codes 0, 8 and 15 against the kvco bench's 6.0-12.7 %
   * - R25
     - The transistor search ran at reltol 1e-3 while vvar sank 15-30 mV under the
       follower after the bypass opened (time constant about 4 us): the carrier fell 1.6
       MHz during the search.
     - serious
     - The fast tuning path (R26) drives vvar from the follower directly, so the gate nodes
       no longer hang on a high resistance. The search bench prints each trial's carrier
       against a settled run of the same code (live steps, one run), and ``make
       search-reltol`` reruns the search at reltol 1e-3 and 1e-5 and prints each trial's
       count side by side.
     - search bench, every corner (trial_K_err_mhz, trial_err_mhz); make search-reltol.
     - search.margin_mhz 7.087 MHz (ff_hot) to 8.351; trial_err_mhz 0.085-0.144 MHz,
       ss_cold worst, part of it the two runs' time steps (CI run of ce83cd9); make
       search-reltol not run
   * - R26
     - The tuning port's pole was about 36 kHz (vctrl to the gates through the vvar
       filter's 100 kOhm into 46 pF), inside any PLL's bandwidth.
     - moderate
     - The control divider became a compensated attenuator (19.5 over 10.5 MOhm, each arm
       shunted by a MIM of the same time constant), and a follower of four times the gm
       (kawvo_vtun) drives vvar and the gates directly; the 100 kOhm filter and its bypass
       are gone (doc/failures.md items 60-63). The bypass timer stays, shortened to 0.3-0.5
       us, for the tail gate's filter and the wake divider's tap.
     - tpole bench (.ac), every corner, project row tuning_pole (1000 kHz); loop bench
       (row vvar_loop_pm).
     - tpole.pole_khz 2087-3127 kHz, ss_hot lowest; 1975-3440 kHz at the crossings; gain
       0.349-0.350 below the pole, no peaking; 2.6-3.8 pF and 26-38 nA at the pin; phase
       margin 83.3 deg worst (ss_cold) (one-corner runs of the fast tuning path)
   * - R27
     - The code-step bench took its reference inside the recovery that the step starts
       (at ss_cold the error was 3.6 times the printed figure).
     - moderate
     - The recovery now ends within a few hundred ns. The bench steps as the search does
       (1000 to 0100, 0100 to 0110, 0110 to 0010) as well as the row's 1000 to 0111 and
       back, and fits a single exponential to each recovery: its asymptote is the
       reference, its time constant is printed, and a segment shorter than three time
       constants fails the run.
     - codestep bench, every corner; row code_settle (row's steps), ferr_search_mhz
       printed.
     - codestep.ferr_mhz 0.0735 (tt), 0.0955 (ss_cold) and 0.0677 MHz (ss_hot),
       ferr_search_mhz 0.0817, 0.1007 and 0.0744 MHz (CI run of ce83cd9, ff_hot still
       running when read); time constants 70-415 ns at tt (one-corner run)
   * - R28
     - The bank bit's off transition was set by its 0.42 um pull-up; vmid's pull-up had
       been tripled to 96 uA to no effect.
     - minor
     - Bit pull-up 4 um in four fingers at L 0.5, drawn in the core (L 0.15 leaked 0.6 uA
       in power-down at ff_hot with the bits on); vmid's pull-up back to 32 uA with a
       16 um follower. Running power 4.21 mW at tt with the whole bias repair (3.47 mW
       before it).
     - codestep bench; pd bench; signoff/core.toml (DRC, LVS, core_f0).
     - codestep.ferr_mhz 0.011 at tt on the first cut at L 0.15 (one-corner run);
       pd.idd_ua 0.214 uA at ff_hot at L 0.5 (0.848 at L 0.15); core SIGNOFF PASS
       (one-corner runs of the fast tuning path)
   * - R29
     - CI spent 565 CPU minutes and 97 minutes, within 23 minutes of its limit.
     - serious (project)
     - With the fast path: wakef's segments 4.5 to 1.6 us; tune and kvco step the code
       and the control live inside one wake-up per control end or code; the bank fault is
       caught by model_reach, a short bench of the model's .ac fit, instead of the whole
       model bench. Each change of window or step was shown against the old one on one
       run (doc/ci_time.md section 4).
     - doc/ci_time.md from the CI run.
     - not met: the spec phase of the CI run of ce83cd9 took over 90 minutes on a shared
       machine (doc/ci_time.md); listed in signoff/pending
   * - R30
     - Every release draws 16-21 pC from vctrl (the wake divider's 43-72 uA during the
       bypass, and the attenuator's 2.9 pF shared at release). Through a PLL's loop filter
       the held control falls 35-152 mV and the carrier moves an estimated 0.6-2.5 MHz
       (reviewer's runs at tt, control held at 0.9 V); the benches' 1 kOhm driver from an
       ideal source hides it.
     - serious (tuning port)
     - Not fixed: the wake divider fed from a replica follower of vctrl, or an input stage
       whose turn-on needs no tap, is proposed. Listed in signoff/pending; the pin's
       current during the bypass is in the datasheet.
     - none yet; proposed: wakef with the pin driven through a stated loop filter.
     - open
   * - R31
     - At ss_cold and vctrl 1.5 V the tuning follower's tail source keeps 33 mV of V_SD
       and 44 of its 200 uA (reviewer's DC run, vddh tied to vdd); at 1.5 V and ss_cold_low
       vvar overshoots to 1.21 V at 0.16 us after release.
     - moderate
     - Not fixed: a lower-Vsg input pair and a wider tail source are proposed. The port's
       pole at 1.5 V stays at 1.99 MHz (ss_cold) and the follower still tracks within
       0.5 mV; its noise at 1.5 V is in no bench. Listed in signoff/pending.
     - none yet; proposed: a DC bench of the follower's tail at 0.3 and 1.5 V, tpole and
       pn at 1.5 V.
     - open
   * - R32
     - The wake divider's comment gave 38 uA at 1.5 V and 2 kOhm units; the units are
       about 1 kOhm and the divider draws 43 uA at 0.9 V and 72 uA at 1.5 V (tt).
     - minor
     - Comment corrected (spice/bias.spice); the datasheet gives the pin's current during
       the bypass.
     - reviewer's runs (wk_tt, wk15_tt).
     - documentation corrected
   * - R33
     - The loop bench's copy of the attenuator was the 3 MOhm first cut without its foot,
       and its wake case cut the attenuator off the follower's input.
     - minor
     - The loop bench carries the attenuator as built (19.5 and 10.5 MOhm, 47.6 and 63 um
       MIMs, the foot switch) in both cases; the wake tap adds to it.
     - loop bench, every corner (row vvar_loop_pm).
     - loop.vvar_pm_deg 83.3 deg worst, ss_cold (one-corner runs of the fast tuning path);
       the reviewer's corrected copy gave 83.2 deg at ss_cold
   * - R34
     - The datasheet gave the earlier bias's bypass and wake-up figures for the shipping
       circuit, and no power-up sequence.
     - medium
     - Datasheet figures from the CI run of ce83cd9; pd held high while vdd ramps.
     - none (documents)
     - documentation corrected

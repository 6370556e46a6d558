# Design failures

Each design failure met while building Kawvo, with its cause and its fix. Figures are from
schematic runs (ngspice 45, SKY130 `libs.tech/combined`) unless a line says otherwise.

## Core and tank

1. **The DC-coupled complementary stack does not close at 1.71 V, slow and cold.**
   Cause: at ss, -40 C and 0.75 mA a side, Vgs of the NMOS (0.77 V at L 0.5 um, 200 um)
   plus Vsg of the PMOS (1.01 V at L 0.15 um, 200 um) is 1.78 V, more than the supply
   before any tail headroom (review R6). Fix: the PMOS pair's gates are AC-coupled to the
   opposite tank node by 2 pF MIM and biased from a replica of the pair (kawvo_bias) that
   puts the pair's common source 0.32 V under the header's output at every corner. The
   NMOS pair stays DC-coupled and sets the tank's common mode, so nothing fights over it.
2. **Short-L PMOS threshold.** Cause: pfet_01v8 at L 0.35 um needs 1.13-1.26 V of Vsg at
   0.75 mA, against 0.82-1.01 V at L 0.15 um. Fix: the pair uses L 0.15 um.
3. **The varactor steps moved by about 1 V of vctrl across corners** when the taps came
   from a resistor ladder. Cause: the step sits at Vg = Vtap - |Vtp|, and |Vtp| moves by
   about 0.2 V from ff_hot to ss_cold while a ladder tap only follows the supply. Fix:
   each tap is a pfet_01v8 source follower in an n-well at vdd, as the slices are, on a
   ground-referenced ladder voltage Vk: the step then sits at Vg = Vk + 0.17 V at tt,
   ss_cold and ff_hot alike (C-V run of one slice with its follower).
4. **The large-signal tank capacitance is about 8% below the small-signal one.** Cause:
   the pair's, the varactors' and the switches' capacitances are non-linear over a 1 V
   swing. First sizing from .ac gave 452 MHz at code 8 where .ac promised 433 MHz. Fix: the
   fixed MIM, the bank unit and the varactor were sized on transient runs. The Verilog-A
   model (not built yet) must take C from the running tank, not from .ac alone.
5. **The tuning range was 12% short** (2.87 pF against 3.2 pF between code 0 at 1.5 V and
   code 15 at 0.3 V). Fix: bank unit MIMs 13.5 um to 14.5 um, slices 150 um x 1 um (L 1 um
   for a larger Cmax/Cmin ratio at the same area), coupling MIM 8 pF.
6. **The carrier's frequency drifted 0.13 MHz between two 130 ns windows.** Cause: the
   varactor gates are AC-coupled to the tank, whose common mode steps from 0 to 0.75 V at
   the power-down release; through the divider's 240 kOhm and a 100 kOhm gate resistor
   the gate nodes (11 pF each) took about 4 us to come back to vvar. Fix: vvar is now the
   output of a unity-gain follower (kawvo_vfol) and the gate resistors are 8 kOhm: the
   gate nodes settle in about 100 ns. Cost: 40 uA; with the faster taps and vmid (below) kawvo_bias
   draws about 129 uA against the plan's 60 uA (running power 3.1 mW against 6.5 mW).
7. **The varactor taps rose slowly after release** (4 uA into 1 pF). Fix: in power-down
   the taps are held at vdd with the followers' drains cut from vss (no static path); at
   release the followers pull them down to their value at once.
8. **Slow residual drifts (100-600 ns) on vmid, the taps and the PMOS gate bias** still
   moved the frequency by 0.1-0.5 MHz between windows. Causes: vmid came from a ladder tap
   loaded by the bank's nodes (about 600 ns); the taps carry the slices' channels (about
   12 pF) on followers of 4 uA. Fixes: vmid from a follower, held at vdd in power-down;
   tap followers at 12 uA. What remains (about 0.1 MHz after 600 ns at ss_cold, code 0)
   is a known settling of the carrier: the osc bench measures from 900 ns, tune and kvco
   from 340 ns: their frequencies then sit up to about 0.6 MHz above the settled value
   (code 0, tt: 441.2 MHz at 340 ns in kvco against 440.7 MHz from 600 ns in osc).
9. **The first kick-start did not kick.** Cause: two clamps released 6 ns apart, before
   the tail current flowed, while the coil shorts the tank at low frequency: both nodes
   rose together and the carrier started from about 1 mV. Moving the releases later was
   not enough, as the small clamps could not hold the tail current. Fix: one 20 um clamp on
   tankp (and a matched off device on tankn) lets go sharply about 40 ns after release,
   behind an RC and two inverters; while it holds, the tail current runs through the coil,
   and its release leaves about 30 mV of differential amplitude.
10. **A 1 mV differential seed is not a consistent state in power-down.** Cause: the clamp
   holds the tank at vss and the coil shorts tankp to tankn at DC: ngspice stopped at
   t = 3e-18 s with a step too small. Fix: the wake bench has no seed; the kick-start
   alone starts the carrier.

11. **KVCO linearity at ff_hot: 37.9% against 30%** (kvco bench; tt 6.6%, ss_cold 20.3%,
   ss_hot 22.3%). Cause, as far as the runs show: at ff_hot the slices' steps come at a
   lower vctrl than at ss, so the top segment (1.3-1.4 V) flattens, while at ss_hot it
   steepens. The tap followers' overdrive moves with mobility, and the gate's swing is
   larger at ff. Three attempts, recorded (kvco bench, all four corners, schematic):
   1. follower 24 um at 12 uA, k = 0.35, Vk3 0.30 V, three equal slices: 37.9% at
      ff_hot (worst), 22.3% ss_hot, 20.3% ss_cold, 6.6% tt. This is the design kept.
   2. top slice 1.2 x (360 um) and Vk3 0.33 V: 63.8% at ff_hot, 32.7% at ss_hot.
   3. followers 96 um (weak inversion) and k = 0.4: 104.5% at ff_hot, where the band
      stops tuning above 1.2 V (the followers' Vsg falls faster with temperature than the
      slices' threshold).
   Met since the settling repairs (item 40): 12.7% worst (ss_cold), 9.3% at ff_hot, in
   the CI run of the drawn core. The runs above measured at 340-420 ns, while the gate
   nodes and vbp still settled by an amount that changed with vctrl, so part of the
   37.9% was the bias's settling and not the tuning curve.
12. **Gate oxide of the off bank switches, 2.02 V at ss_cold** (stress bench) with vmid on a
   follower of Vk2 (1.26 V at ss_cold). Fix: the follower sits on Vk1, vmid about 1.0 V
   at tt, and the worst oxide at ss_cold is 1.90 V.
13. **14 uA in power-down** (pd bench, tt, 85 C): the header's leakage into vddh ran down
   the ladder and the replica branch to vss. Fix: the ladder's foot opens in power-down
   and the replica branch is cut from vddh; 0.08 uA at tt and 0.61 uA at ff_hot.

## Buffer and divider

14. **Self-bias loop phase margin too low** (58 deg at tt, 41 deg at ss_cold) with Cc
   0.2 pF, Rf 47-100 kOhm and L 0.18 um. Cause: at ss_cold the self-biased inverter idles
   near 1 uA in weak inversion and its output pole falls to about 40 MHz. Fix: L 0.15 um
   (DC gain 14 instead of 27, output pole higher), Rf 150 kOhm: at least 68 deg at the
   corners and crossings (block bench benches/loop.sp).
15. **Duty 52-53%** with L 0.18 um and P/N 3. Cause: the first inverter's trip point sat
   53-89 mV under vdd/2. Fix: L 0.15 um puts it within 7 mV of vdd/2 at tt.
16. **A release bypass switch across Rf** left 1.27 V of swing while on and 57-59% duty on
   opening. Fix: removed; with Rf x Cc of about 40 ns the buffer starts in 27-48 ns
   without it.
17. **Buffer leakage 0.77 uA in power-down at ff_hot.** Cause: the second inverter's off
   9 um PMOS at Vgs = 0. Fix: a power-down header in series (and a fourth PMOS unit to put
   the trip point back): 0.082 uA.
18. **Divider leakage 0.21 uA in power-down at ff_hot** (block bench), against a target
   well under 0.1 uA: the output inverters' PMOS leak about 70 nA each. Open: smaller
   output inverters or stacked resets are the next step; the macro's pd row still has
   its margin (pd bench).

## Band search logic

19. **Window length off**: W - 1 was written as 15 << win, 120 for W = 128 instead of 127.
   Fixed to (16 << win) - 1 before the first run.
20. **A short start pulse was lost**: the clock-gate enable dropped once the request had
   entered the synchroniser but before the state machine took it (a 120 ns request
   failed in the bench). Fix: the synchroniser's stages are in the enable.
21. **The reset test saw X for 10 ns**: rst_n was initialised to 0 in its declaration, so
   no negedge event reset the flops. Fix (bench): rst_n is X at time 0 and low from
   0.5 ns.

## Benches

22. **post_osc refused the first runs as not settled** (two windows 0.12 MHz apart): the
   real cause was failure 6 above, not the measurement.

## Repairs after the review of the landed circuit (R10-R17)

23. **The kick-start could let go before the tail conducts** (review R17). Cause: the
   clamp's release came from an RC of res_high_po and MIM (182 kOhm x 0.22 pF with res
   low), about 30 ns, while the tail starts to conduct after about 43 ns at ss_cold.
   Fix: the release timer is a 1 um x 0.5 um copy of a tail unit, gate on vtail, charging
   0.17 pF from vddh; the clamp lets go about 30 ns after the tail conducts, at every
   passive corner. Wake (schematic, `signoff sim` of the wake deck, code 15): 88 ns at tt,
   138 ns at ss_cold, 122 ns at ss -40 C with passives low, 85 ns at ss 85 C with
   passives low; code 0 at ss -40 C with passives low 91 ns.
24. **The tail's V_SD,sat was read from a device of the macro** (@m of one tail unit),
   which an extracted netlist renumbers (review R15). Fix: the osc deck holds its own copy
   of one tail unit, biased by E sources at the tail's node voltages (vtail, vddh, ps),
   and reads that copy's vdsat; the same figure at tt (93.6 against 93.7 mV).

## The drawn core

25. **The extracted core ran 3.3-3.8% slow** (code 8, 0.9 V, tt: 380.1 MHz against 393.7
   MHz on the schematic; `signoff sim` of the osc deck on the extraction). Causes: Magic's
   extraction in this kit counts met4 over met3 across each MIM's own area (about 84
   aF/um2) beside the MIM device: 687 fF beside each 16 pF coupling MIM, 198 fF across the
   tank from the fixed MIMs, 81 fF per PMOS gate MIM; and the first drawing's full met4
   tank planes put about 340 fF on each tank net. In silicon the capm plate stands
   between met4 and met3, so that part of the figure is pessimistic. Fixes: the tank nets
   run on mirrored met4 spines (68 and 110 fF to vss; 376.0 to 381.5 MHz), and the fixed
   MIMs were re-sized on the extraction, 34.3 to 32.3 um squares: 393.6 MHz at tt.
26. **The extracted core simulated six times slower** (osc deck at tt: 9 min 55 s against
   1 min 37 s on the schematic). Cause: Magic writes every finger as a device (584 MOS
   against 62). Fix: layout/merge_fingers.py merges parallel fingers of the same gate,
   bulk, L and finger width (W, junction areas and nf add); the merged netlist, which
   signoff matches against the schematic, keeps all of Magic's capacitance: 2 min 13 s,
   and the frequency moves by 0.02% (380.04 against 380.12 MHz).
27. **Varactor well shorted to vsd3 (LVS).** Cause: the tap ring was placed from the bus
   heights and ran under the top row's gate bar. Fix: the well ends just above the gate
   bars, and the ring is li only, so the met1 gate stubs cross it.
28. **Open poly contact on the release timer's current source, found only by LVS** (the
   npc check); neither DRC deck reported it. Cause: the NPC band covered only the stub
   contacts. Fix: it covers every poly contact.
29. **First DRC pass**: ring corners with overlapping contacts, NPC over tap contacts, and
   latch-up LU.2/LU.3 errors (bank switches, tail, header and timer more than 15 um from a
   tap). Fix: ring strips that abut, NPC only over gates, p-taps beside each switch and
   under the timer, n-taps under the tail and beside the header.
30. **Probes of the tank's inner nets did not reach the extraction through the macro.**
   signoff maps v(xdut.xtank.gvp) to the extraction's xtank_gvp only for a cell that the
   deck instantiates itself; through spice/kawvo.spice, v(xdut.xcore.xtank.gvp) stayed
   unresolved. Fix: the varactor gates (gvp, gvn) and bit 0's switch nodes (ua0, ub0) are
   ports of kawvo_tank, so they are nets of kawvo_core, labelled in the layout, and the
   benches probe v(xdut.xcore.gvp) on the schematic and the extraction alike.

## Bias repairs (R10-R14)

31. **The tail's headroom was a resistor drop that shrank with the passives** (review R10).
   Cause: 10 uA x 32 kOhm followed res_high_po's corner; at ss, 1.71 V, 85 C, passives
   low the margin was 18.0 mV. Fix: the replica's current is Vk2 / Ra (kawvo_vi, an
   amplifier and an NMOS on two 8 kOhm res_high_po units) and its drop is five matched
   units of the same resistor, 2.5 x Vk2 = 0.40 V at 1.8 V at every resistor corner.
   Margin (osc deck, schematic core, one run each): 125.2 mV at ss 85 C passives low,
   172.0 mV at ss -40 C passives low, 84-214 mV over the four locked corners.
32. **The fast start's share switch at L 0.5 slowed the start.** Cause: it was moved from
   2/0.15 to 6/0.5 to cut 80 nA of power-down leakage; the envelope at 60 ns fell from
   0.76 V to 0.25 V (tt). Fix: two 6/0.15 devices in series (3 nA).
33. **The wake-up divider's top resistor stayed on the divider node.** Cause: only its
   foot opened, so vdiv went to 0.76 x vctrl and osc at ss, -40 C, passives low drifted
   0.25 MHz between its windows. Fix: the wake-up divider has its own tap, joined by a
   switch on the bypass signal.
34. **The gate-bias bypass let go inside the osc window.** Cause: 1 MOhm x 1.4 pF released
   it at 1.03 us at ss, -40 C, passives low. Fix: 2 MOhm x 1.5 pF, 2.2-3.8 us.
35. **A tail-filter MIM referred to vddh broke the start.** Cause: vddh jumps about 0.5 V
   at release and lifted the tail gate (ss_cold code 15 t90 368 ns). Fix: no MIM; 3 MOhm
   into the tail gate's own capacitance.
36. **The tail filter's bypass had a dead zone.** Cause: a transmission gate at 1.71 V
   hardly conducts between 0.8 and 1.1 V at ss_cold, so the start's charge could not
   cross it (t90 158 ns). Fix: NMOS share switches and a second share on each side of the
   filter (143.6 ns).
37. **Leakage into the filtered tail gate.** Cause: the L 0.15 pull-up and hold devices put
   9 nA into 3 MOhm, 28 mV at ff_hot. Fix: L 0.5 (23 uV).
38. **The slices rectify their swing into the gate filter.** Cause: about 0.26 uA DC from
   the gate nodes; 52 mV across 200 kOhm in a test with ideal taps. Fix: a DC servo on the
   follower's inverting input, and 100 kOhm. This cause was wrong and the servo is gone
   (item 56).
39. **Power-down current with every pin counted was 2.25 uA at ff_hot** (review R11, R12:
   the control divider 1.645 uA, divider 0.213, core 0.119, bias 0.113, buffer 0.082,
   iref pin 0.079). Fix: the divider's foot opens on pdb and it is 3 MOhm; L 0.5 or
   stacked devices wherever a device holds the full supply in power-down; the iref pin's
   path opens in power-down. Breakdown after (benches/blocks/pd_split.sp, ff_hot, 85 C,
   control 1.5 V, codes 0 / 15): core 0.081 uA (the release timer's second inverter),
   bias 0.004 / 0.017, buffer 0.019, divider 0.00002, iref pin 0.00002, vctrl 0.00004:
   0.104 / 0.117 uA; pd deck 0.1155 uA.

## Settling and run time (R16)

40. **tune and kvco read the carrier while the bias still settled** (review R16). Cause:
   after release vbp (tau about 0.37 us) and, at code 0, vmid (tau about 0.35 us) recover
   slowly at ss_cold, and the varactor gate nodes (4.5 kOhm x 22 pF, 0.1 us) take about
   0.6 us to forget the kick-start's common-mode step; the 340-420 ns window read up to
   3.5 MHz high (ss_cold, code 0, 0.3 V, extracted) against a 0.1 MHz budget. A window at
   1100-1170 ns held (error +0.08 MHz there), at 2.8 times the run time: about 75 minutes
   of CI. Fix: the replica runs at 40 uA on 2 kOhm units (vbp tau about 0.15 us), vmid's
   pull-up at 32 uA, the gate resistors 2.25 kOhm (tau 50 ns); the window is 750-820 ns,
   where the worst of ss_cold code 0 at 0.3 V, ss_cold code 15 at 1.5 V, ff_hot code 0 at
   1.5 V and tt sits within 0.03 MHz of the frequency at 1.2 us (osc deck, extracted core,
   one run each). Each run prints its half-window drift; the benches fail above 0.1 MHz.
41. **A half-window drift cannot show a slow settle.** At 850-920 ns, ss_cold, the drift was
   -0.03 MHz while the frequency sat 0.20 MHz high. Fix: the window was chosen on the error
   against long runs, not on the drift.
42. **A search start raised before 550 ns is refused** (the logic's reset event clears by the
   550 ns edge). Fix: reset released at 20 ns, start raised at 600 ns, checked in Icarus.
43. **The carrier moves after the wake-up bypass opens** (fixed, items 50 and 51). The slices draw about
   0.26 uA from their gate nodes while oscillating; once the bypass opens (2.2-3.8 us after
   release) that current flows through the filter and the servo takes it back over some
   20 us: at tt, code 8, vvar fell 0.3143 to 0.2944 V and the frequency 393.15 to 392.09
   MHz by 7.6 us (8 us run, bias of that morning, before the servo's final values), and
   the search bench's later windows count a carrier that drifts about 0.25 MHz/us. tune,
   kvco and the search's band runs measure the bypassed state.
44. **The vvar follower's phase margin at two crossings was under 60 deg** (fixed; it stood
   in signoff/pending). loop.vvar_pm_deg: 59.5 deg at ss, 1.71 V, -40 C, passives low and
   57.9 deg at ff, 1.89 V, -40 C, passives low (make crossings, loop bench); 60.7 deg at
   ff_hot and at least 63.6 deg at the other locked corners. Cause: halving the gate
   resistors to 2.25 kOhm (item 40) took 0.4-2.5 deg at the locked corners (63.2 to 60.7
   deg at ff_hot; one-corner runs before, CI run after). Fix: the Miller zero-nulling
   resistor 5 to 10 kOhm (res_high_po l 4.1 to 8.2 um), which moves its left-half-plane
   zero down to the loop's unity gain: 61.9 deg at ff_cold, 62.7 at ss_cold_low, 64.0 at
   ff_hot and 64.8 at ss_hot_low, every other corner above (loop bench, one run a
   corner, doc/crossings.md section 6).

## The model (R8)

45. **A model fitted at the DC operating point ran 1.6% slow** (tt, code 8, 0.9 V, extracted
   core). Cause: at the operating point the wake-up bypass is open, so the slices' gate
   current, once driven, pulls vvar down through the filter (0.315 to 0.190 V in 250 ns);
   a tank driven from that point showed 8.45 pF where the oscillation at 750-1000 ns shows
   8.198 pF (its coil current against its voltage), and the .ac point 8.35 pF. Fix: the
   driven runs start powered down and are woken as the transistor benches are; driven
   after the wake-up the tank shows 8.193 pF at 1.1 V peak (one-corner runs, /tmp scratch).
46. **A tanh from the DC sweep alone gave a negative loss.** The PMOS pair's gates are
   AC-coupled, so a DC sweep of the tank port sees only the NMOS pair: isat 0.65 mA and vlim
   0.137 V at tt, where the tank at 400 MHz needs about 1.8 mA; fitting gl and isat to the
   .ac conductance (-6.26 mS) and one driven amplitude gave gl = -0.39 mS. Fix: vlim from
   the DC sweep, gl and isat from the conductances at two driven amplitudes (0.8 and
   1.2 V peak); the model's small-signal conductance (-12.1 mS against -6.26 mS on .ac) is
   printed for reading: it sets the model's start-up growth, not its frequency.
47. **The model's band search stopped on a code step** ("timestep too small", ss_hot). Cause:
   charge q = C v with C switched by a 100 ps code edge through tanh thresholds 20 mV wide,
   and code pins with no load. Fix: i = C dv/dt (a code or control step moves no charge),
   thresholds 50 mV wide, 10 fF on each code pin in the model bench.
48. **One bank unit on the wrong bit is a slip that no row catches.** On the model (tt
   parameters, one bit-2 unit moved to bit 3: weights 1-2-3-9 units), the search still
   ends 3.66 MHz from 400 MHz: the SAR with a redundant weight and the final C/C+1 step
   absorb it. This was a parameter-scaling run on the model, not the patched circuit, and
   it is not a planted fault; the planted circuit fault is the half-size unit
   (tests/faults/bank_unit_half_size.patch), which leaves the fast corner without range.

## Drawn buffer and divider

49. **First DRC pass of the buffer**: licon.4 on the guard ring's top contacts and m1.2 at
   its corners. Cause: res_high_po's implant and NPC boxes cover both head extents even
   where the meander has no head, and they reached the ring; the ring's m1 strips met 0.04
   um apart at the corners. Fix: the ring 2 um higher, and m1 over the full height of its
   sides.
50. **The buffer's input coupled 4.5 fF to its first inverter's output** (Magic's
   extraction), a Miller load on the AC-coupled input. Cause: the in and mid buses ran
   side by side over the PMOS row. Fix: in runs between the quiet pd and pdb buses and
   mid's lane moved to the other end of the row: 2.2 fF.
51. **The divider's pdn and Xd4 were more than 15 um from a substrate tap** (LU.2, Magic).
   Fix: a p-tap beside them, and taps under both rows of every stage.
52. **vss shorted to vdi in the divider (LVS).** Cause: the met1 riser that joins stage 2's
   vss rail to stage 1's ran through the via of stage 1's n-well tap. Fix: the riser runs
   outside the stage cells.

## Review R22-R23

53. **The phase-noise estimate left out the varactor taps** (review R22, open). The taps
   carry their followers' and the ladder's noise straight onto the slices' channel. With
   each tap's term (its noise at 1 MHz times the carrier's slope against the tap, from a 3
   uA probe into the tap) the estimate is -123.8 dBc/Hz at tt, -125.4 at ss_cold, -124.1 at
   ss_hot and -122.9 at ff_hot (pn bench, extracted core, one-corner runs; -123.9 and -123.0
   in the CI run of fedca89), against -125 (stretch row
   phase_noise). Taps 2 and 3 give -129.5 and -128.0 dBc/Hz at tt, as much as the gates'
   term (-130.0). Cause: the 355 kOhm ladder's resistors make 71% and 81% of those two taps'
   noise at 1 MHz (21.1 and 25.3 nV/rtHz; .noise breakdown at tt), and nothing filters the
   ladder's nodes. Proposed fix: a low-pass on each ladder tap before its follower's gate
   (a few MOhm of res_high_po and a few pF of MIM, bypassed on byp through the wake-up as
   the tail gate is), which would leave the followers' and sources' own 11 nV/rtHz.
54. **The fixed MIM was sized on an extraction that counted the MIMs twice** (review R23).
   Cause: Magic's sky130A rules keep the capm plane out of the met3-met4 order, so each
   MIM's top-plate met4 is charged against its bottom-plate met3 at 84.03 aF/um2 over the
   whole plate (2.22 pF in the core, 0.26 pF across the tank). Fix: `make pex` removes
   that term (scripts/mim_shield.py, doc/extraction.md), and the fixed MIMs went from
   32.3 to 33.3 um squares: code 8 at 0.9 V 393.65 MHz at tt on the core bench (400.15
   MHz at 32.3 um).

## Running carrier (R18-R20)

55. **A short power-down pulse did not restart the bypass** (review R18). Cause: the timer
   capacitor (1.5 pF) charged from pd only through the 2 MOhm, so a pulse under about 1 us
   left it below the inverter's threshold; after a 300 ns pulse at tt the carrier came
   back 0.24-0.66 MHz high and still moved 7 us later (extracted core, 100 ps step). Fix: a
   2 um PMOS on pdb charges the capacitor within about 10 ns of pd rising; byp then stays
   asserted for 3.07 us after a 20 ns, 300 ns or 1 us pulse as after a full power-down
   (wakef bench, tt).
56. **The slices' "gate current" was ngspice's Newton error** (review R19, items 38, 43).
   The kit's pfet_01v8 has igcmod = igbmod = 0, so the model carries no gate current. One
   slice driven by a 0.55 V sine through its 16 pF (ss_cold, gate held at 0.3 V through
   2.25 kOhm, reltol 1e-3) drew a DC current from its n-well into its gate of 0.5 nA at a
   50 ps step, 18 nA at 20 ps, 0.12 uA at 10 ps, 1.06 uA at 5 ps and 0.61 uA at 2 ps; at
   reltol 1e-5 it was 0.1 pA (5 ps). The current follows the step and the tolerance, not
   the device. Fix: the DC servo is removed, because it answered a current that silicon
   does not draw and left a 4.5 us state of its own (after a 300 ns pulse vvar came back
   8 mV low and overshot by 6 mV over the next 7 us). The benches that read the running
   carrier (wakef, codestep) solve to reltol 1e-5 with trtol 700, so the step control stays
   that of reltol 1e-3. At tt, over 10 us, reltol 1e-3 took 5.6 CPU min, 1e-4 15.3 min,
   1e-5 28.6 min, and 1e-5 with trtol 700 6.0 min.
57. **The trapezoidal rule reads the carrier low by (w h)^2 / 12.** At a 100 ps step the
   tank read 392.3 MHz against 393.8 MHz at 14 ps (tt), and its 40-cycle windows scattered
   by up to 0.05 MHz wherever the step control shortened a few steps. Fix: wakef and
   codestep take 50 ps (0.13% low, steady from window to window); a run at 12.5 ps is
   recorded in doc/datasheet.md section 6.3.
58. **A bank bit switched off took 1.3 us to bias its switch off** (review R20). Cause: the
   bit bias was a 0.42 um PMOS from vmid (7.5 uA at ss_cold with vmid about 1.2 V), which
   charges the 16 MIM plates of bit 3 (8.5 pC) at about 1 V/us, and vmid's 32 uA pull-up
   could not have sourced a stronger one. The carrier stood 0.061 MHz from its settled
   value 400 ns after 1000 to 0111 at ss_cold (codestep bench, schematic core). Fix: vmid's pull-up is 96 uA with a follower three
   times as wide, so vmid holds its value while a bit's plates charge; the drawn 0.42 um bit
   pull-up stays. On the extracted core the carrier then stands 0.058 MHz from its settled
   value 400 ns after the step at ss_cold (codestep bench). A 4 um bit pull-up (nf 4, about
   80 uA at ss_cold) gave 0.003 MHz on the schematic core; it is not drawn. The bank's off
   switches see less gate-oxide voltage at the start (1.883 against 1.919 V at ss_cold,
   stress bench), because the wider follower pulls vmid down from the supply faster after
   release.
59. **The model's tuning curve missed the transistors' at the band's ends** (review R24).
   Cause: cv1-cv3 were a cubic fitted to the .ac C(vctrl) at code 8, the small-signal C at
   the operating point; in the running tank each slice's gate swings about 0.45 V peak,
   which spreads each slice's step, so the large-signal C falls by 0.39 pF from 0.9 V to
   1.5 V where the .ac C falls by 0.54 pF (tt, code 8). At tt the model put code 0 at 1.5 V at
   458.49 MHz against the transistors' 452.22 (1.39%), code 15 at 0.3 V at 353.22 against
   355.17 (0.55%), and read a KVCO variation of 26.7, 25.3 and 24.5% at codes 0, 8 and 15
   over 0.4-1.4 V. Fix: cv1-cv3 are fitted on five runs with the tank port driven at the
   running amplitude, one wake-up at each control 0.3-1.5 V (code 8); the model bench
   compares the model with its own transistor runs at the band's corners (row
   model_band_ends, 1%). At tt: 0.13 and 0.22%, and a KVCO variation of 7.1, 7.8 and 8.6%
   (one-corner runs, the model's curve from the same fit). A first cut stepped the control
   every 250 ns within one driven run: the control's path to the slices is too slow for
   that (C still moving 30 fF in 25 ns at the end of each step). A second cut read each run
   at 750-850 ns: at ss_cold and 1.5 V vvar still came back from a 0.15 V excursion that
   the forced swing starts (C moved 21 fF between the window's halves); the window is at
   1.0-1.1 us, where it moves under 5 fF.
60. **The tuning port's pole sat at 36 kHz, inside any PLL's bandwidth** (review R26).
   Cause: the varactor gates hung on the vvar filter's 100 kOhm, and each gate node carries
   about 22 pF, so vctrl reached the gates with a time constant of about 4.6 us. The same
   node needed the 2-4 us bypass timer, made every code step recover over microseconds and
   turned the solver's charge error into drift (R25, R27). The filter was there because the
   3 MOhm control divider makes 106 nV/rtHz and the follower's own noise reached the gates.
   Fix: the divider became a compensated attenuator (each arm shunted by a MIM of the same
   time constant, 30 MOhm in all), whose ratio holds from DC up and whose resistors' noise
   is filtered at about 1.5 kHz; a follower of four times the gm drives vvar directly.
   The port's pole is 1.5-3.1 MHz over the corners (tpole bench, one-corner runs).
61. **A switch at the attenuator's top lost 14% of the port's gain at ss_cold.** Cause: a
   transmission gate from the pin, so that the two arms decay together in power-down,
   barely conducts at 0.9 V with a 1.71 V supply at -40 C; at 300 nA its small-signal
   ratio fell to 0.30 (0.35 at tt), and at 1 MHz a further 15%. Fix: the switch is the
   NMOS foot, fully on; with the foot open the two arms still carry no current and decay
   together, so vdiv lands on 0.35 vctrl at release after a power-down of any length.
62. **The follower's input pair kicked vdiv by about 15 mV at every release.** Cause: the
   pair's common source rises about 1.2 V when the bias comes up, and its gate capacitance
   couples that onto the attenuator's 15 pF, which then recovers with the attenuator's own
   time constant (10 us at 3 MOhm); the carrier stood 0.2-0.75 MHz off for tens of
   microseconds. Fix: a wake divider of equal units (13 over 7) is tapped onto vdiv while
   the bypass timer holds, for the 0.3-0.5 us after each release. Two slips on the way:
   1 um tap switches (30 kOhm) left vdiv 3 mV from the tap when the bypass opened, and the
   foot switches' 170 Ohm put the tap 1.3% above the attenuator's ratio; the tap switches
   are 8 um and the last unit is 0.89 um long. The pin carries the wake divider's current
   (about 45 uA at 0.9 V) during the bypass only.
63. **The tuning follower's mirror made most of the gates' noise.** Cause: with the filter
   gone the follower's noise reaches the gates unfiltered at 1 MHz: 19.1 nV/rtHz at the
   gates at tt (-123.4 dBc/Hz from this term alone), of which the 4 um x 2 um mirror gave
   10.9 nV/rtHz a device, mostly flicker. Fix: mirror 24 um x 4 um, input pair 160 um x
   1 um at 100 uA a side: 9.9 nV/rtHz at the gates, of which 4.5 comes from the tank's own
   2.25 kOhm gate resistors (pn bench, tt and ff_hot, one-corner runs).
64. **The ladder's resistors set the taps' noise** (review R22, item 53). Cause: tap 3 sat
   on 47 kOhm of ladder, 28 nV/rtHz. Fix: eight strings in parallel (40 uA) and tap
   followers four times as wide at four times the current: taps 2 and 3 at 8.8 and 10.1
   nV/rtHz at tt (21.1 and 25.3 before); the pn estimate -126.7 dBc/Hz at tt and -125.2 at
   ff_hot (one-corner runs).
65. **Stepping the control live inside one wake-up read KVCO low at the top.** Cause: the
   attenuator's ratio at 1 MHz stands 0.8% under its DC ratio at ss_cold, and the remainder
   of each step settles with the attenuator's own time constant (about 85 us); ten 0.1 V
   steps left vdiv up to 1.1 mV behind 0.35 vctrl, and at 1.4 V the carrier lay up to
   0.11 MHz under a wake-up at 1.4 V (ss_cold, one-corner runs). Fix: the kvco bench wakes
   once per control value and steps codes 8 and 15 on, which only switches bits on.
66. **One exponential did not fit a code step that switches a bit off.** Cause: until
   about 250 ns after the step the follower's fast recovery and the slower recovery of vmid
   and the bit's own bias pull the carrier opposite ways; fitted from 100 ns, time
   constants ranged from 33 ns to 3.5 us and one settled value came out 75 kHz wrong. With
   the bit pull-up at L 0.5 the off transition recovers with 400-560 ns at tt, so 1.5 us
   segments failed the three-time-constant check. Fix: steps that switch a bit off are
   fitted from 300 ns, steps that only switch bits on from 100 ns, and the segments are
   2.5 us.

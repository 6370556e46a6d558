* ----------------------------------------------------------------------------
* buffer.spice: self-biased output buffer of the Kawvo VCO
* ----------------------------------------------------------------------------
*
* kawvo_buf vdd vss tankp tankn pd outp outn
*   Per side: MIM Cc from the tank node to the first inverter's input, the first inverter
*   self-biased at its own trip point by a res_high_po feedback resistor Rf (kawvo_buf_ac),
*   then a second inverter driving the output. outp follows tankp, outn follows tankn
*   (two inversions). pd high = power-down: no static path, outputs low.
*   Budget: <= 1.0 mA for both sides (tt, 1.8 V, 400 MHz); <= 0.15 pF per side on the tank;
*   >= 1.2 V pp, 45-55 % duty into the divider (or its dummy input) + 100 fF + wire, from
*   340 to 480 MHz at tt, ss_hot, ss_cold and ff_hot; self-bias loop phase margin >= 60 deg;
*   self-bias node settled within 100 ns of release.
*   Duty: Rf carries no DC current, so the self-bias sets the mean of the first inverter's
*   input equal to the mean of its (nearly rail-to-rail) output. The first inverter's
*   output duty then settles near Vm1/vdd, and the output duty error is about
*   (vdd/2 - Vm1)/(pi*a + vdd), with a the carrier amplitude at the gate: the trip point
*   Vm1 of the first inverter, not its gain, sets the duty. Hence P/N = 3 at L = 0.15,
*   which puts Vm1 within 7 mV of vdd/2 at tt (L = 0.18 gave 53 mV low), and a first
*   inverter of two unit pairs, so that Vm1's mismatch stays in the mV range (one mV of
*   Vm1 moves the duty by about 0.04 %). The second inverter uses the same unit devices
*   and L, so its trip point moves with the first one's over process, supply and
*   temperature.
*   Start-up: in PD both inverter-1 nodes sit at vdd; on release the input falls through
*   Rf with tau = Rf*(Cc+Cin), about 40 ns, to the trip point, then settles in the closed
*   loop (large-signal loop gain about 2 with the carrier present): both outputs at full
*   swing and 45-55 % duty within about 50 ns at every corner run (buf_div.sp buf_stay_ns).
*   Gate oxide: every gate here swings at most rail to rail plus a small Miller overshoot;
*   the largest gate-to-source/drain voltage printed by benches/blocks/buf_div.sp
*   (vox_max_v) is 1.89 V at ff_hot (1.89 V supply, 0.6 V per side), under 1.98 V.
*
* Devices: one finger each, ad = as = 0.29*w, pd = ps = 2*(w+0.29) (w, l in um).

* ---------------------------------------------------------------------------------------
* kawvo_buf_ac tank in out vss: the coupling and self-bias network of one side.
*   One source of truth for Cc and Rf (used by kawvo_buf and by benches/loop.sp).
*   Cc = 10 um x 10 um MIM, about 0.2 pF: in series with the inverter's input it loads the
*   tank with under 15 fF (buf_div.sp cin_p_ff, 4-13 fF over the corners) against
*   0.15 pF, and passes most of the tank swing to the gate.
*   Rf = res_high_po 0.35 um x 160 um, about 150 kOhm (325 Ohm/sq): the input's high-pass
*   corner Cc with Rf/(1+A) stays far below 340 MHz, and the loop's dominant pole
*   Rf*(Cc+Cin) sets a unity-gain frequency of about 45 MHz, well below the inverter's
*   output pole, which falls to about 50 MHz at ss_cold where the inverter idles at about
*   1 uA in weak inversion: phase margin 74 deg there, 91 deg at tt (benches/loop.sp).
*   Smaller Rf*Cc costs margin at ss_cold; larger slows the release (see the top).
.subckt kawvo_buf_ac tank in out vss
Xcc tank in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xrf out in vss sky130_fd_pr__res_high_po w=0.35 l=160
.ends kawvo_buf_ac

* ---------------------------------------------------------------------------------------
* kawvo_buf_inv1 vdd vss in out pd: the self-biased first inverter with its PD devices.
*   Budget: idle current from about 1 uA (ss_cold) to about 100 uA (ff_hot) per side;
*   with the carrier it switches class-AB. Two unit pairs N 1.0/0.15, P 3.0/0.15 as
*   repeated instances (own mismatch draw each): P/N = 3 puts the trip point Vm1 near vdd/2
*   (0.90 V at tt, 0.79 V at ss_cold, 1.00 V at ff_hot), which the duty rests on (top);
*   two pairs rather than one halve the variance of Vm1 for the seeded mismatch run.
*   PD: a footer NMOS (gate pdb) opens the NMOS path, a PMOS (gate pdb) pulls the output,
*   and through Rf the input, to vdd: the inverter's PMOS then has Vgs = 0 and the footer
*   is off, so no static path; the second inverter sees a high input and drives its output
*   low.
.subckt kawvo_buf_inv1 vdd vss in out pd
* PD inverter: it switches once per power cycle; PMOS at L 0.5, off in PD with vdd
* across it (32 nA a side at L 0.15, ff_hot).
Xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* The inverter: unit devices (see above).
Xn1 out in nf vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 out in nf vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Footer: 4x the NMOS width so its drop (a few mV at 40 uA) barely degenerates the NMOS.
Xnf nf pdb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PD pull-up of the output (and via Rf the input): small, off in run; 0.42 um keeps its
* drain load on the output under 1 fF.
Xpu out pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends kawvo_buf_inv1

* ---------------------------------------------------------------------------------------
* kawvo_buf_inv2 vdd vss in out pd: the second inverter, driving the output.
*   Budget: about 0.15 pF (divider clock input + 100 fF + 20 fF wire + own drain) at up to
*   480 MHz, rail to rail, edges well under 0.3 ns at ss_hot.
*   The first inverter's unit devices (N 3 x 1.0/0.15, P 4 x 3.0/0.15), repeated instances
*   rather than m=, so its trip point tracks the first one's; the fourth PMOS unit makes
*   up for the PD header's drop, which without it moved the duty 2 % low.
*   PD: its input is held high by inv1, so the NMOS holds the output low; the header cuts
*   the off PMOS's leakage (0.35 uA per side at ff_hot without it, 0.04 uA with it); a
*   small NMOS on pd also holds the output low from the first instant of PD, before
*   inv1's pull-up has charged this input.
.subckt kawvo_buf_inv2 vdd vss in out pd
Xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 out in vh vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp2 out in vh vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp3 out in vh vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp4 out in vh vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PD header: 4 x 3.0/0.15 PMOS (gate pd) in series with the PMOS; in PD the stack of two
* off PMOS cuts the leakage of the 9 um pull-up (about 0.35 uA per side at ff_hot alone)
* by an order; running, it is a few hundred Ohm in triode.
Xh1 vh pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xh2 vh pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xh3 vh pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xh4 vh pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PD hold-low: minimum NMOS, off in run.
Xpd out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends kawvo_buf_inv2

* ---------------------------------------------------------------------------------------
* kawvo_buf: both sides.
.subckt kawvo_buf vdd vss tankp tankn pd outp outn
* side p: tankp -> outp
Xacp tankp inp midp vss kawvo_buf_ac
Xi1p vdd vss inp midp pd kawvo_buf_inv1
Xi2p vdd vss midp outp pd kawvo_buf_inv2
* side n: tankn -> outn
Xacn tankn inn midn vss kawvo_buf_ac
Xi1n vdd vss inn midn pd kawvo_buf_inv1
Xi2n vdd vss midn outn pd kawvo_buf_inv2
.ends kawvo_buf

* ----------------------------------------------------------------------------
* buffer.spice: self-biased output buffer of the Kawvo VCO
* ----------------------------------------------------------------------------
* one finger each: ad = as = 0.29 w, pd = ps = 2 (w + 0.29), w and l in um

* kawvo_buf_ac: coupling and self-bias of one side (also used by benches/loop.sp)
.subckt kawvo_buf_ac tank in out vss
* Cc 10 um x 10 um, 0.2 pF: under 15 fF on the tank (4-13 fF over corners), and most of
* the swing on the gate
Xcc tank in sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Rf 0.35 x 160 um, 150 kOhm, no DC current: input mean = output mean, so Vm1 sets the duty;
* loop UGF about 45 MHz under the output pole (50 MHz at ss_cold): PM 74 deg there, 91 at tt
* (benches/loop.sp); a smaller Rf Cc costs margin, a larger slows the release (tau 40 ns)
Xrf out in vss sky130_fd_pr__res_high_po w=0.35 l=160
.ends kawvo_buf_ac

* kawvo_buf_inv1: the self-biased first inverter, with its PD devices
.subckt kawvo_buf_inv1 vdd vss in out pd
* PD inverter: it switches once per power cycle; PMOS at L 0.5, off in PD with vdd
* across it (32 nA a side at L 0.15, ff_hot).
Xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* two unit pairs N 1.0, P 3.0 at L 0.15, repeated (own mismatch each): P/N = 3 puts Vm1 at
* 0.90 V at tt (L 0.18 gave 53 mV low); two pairs halve Vm1's variance (1 mV: 0.04 % duty)
Xn1 out in nf vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 out in nf vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* footer: 4x the NMOS width, so its drop (a few mV at 40 uA) barely degenerates the NMOS
Xnf nf pdb vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PD pull-up of the output and, through Rf, the input (footer open: no static path);
* 0.42 um: under 1 fF on the output
Xpu out pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends kawvo_buf_inv1

* kawvo_buf_inv2: the output inverter, 0.15 pF at up to 480 MHz, rail to rail
.subckt kawvo_buf_inv2 vdd vss in out pd
* inv1's unit devices, repeated, so its trip point tracks inv1's; the fourth PMOS makes up
* for the PD header's drop (with three, the duty was 2 % low)
Xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 out in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 out in vh vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp2 out in vh vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp3 out in vh vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp4 out in vh vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PD header: 4 x 3.0/0.15 PMOS (gate pd) in series with the PMOS: the stack of two off
* PMOS cuts the leakage (0.35 uA a side at ff_hot without it, 0.04 uA with it); running,
* a few hundred Ohm in triode
Xh1 vh pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xh2 vh pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xh3 vh pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xh4 vh pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PD hold-low: minimum NMOS, off in run; holds from PD's first instant, before inv1's
* pull-up has charged this input
Xpd out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends kawvo_buf_inv2

* kawvo_buf: both sides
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

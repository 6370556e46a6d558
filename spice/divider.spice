* ----------------------------------------------------------------------------
* divider.spice: TSPC divide-by-four of the Kawvo VCO
* ----------------------------------------------------------------------------

* Devices: one finger each, ad = as = 0.29*w, pd = ps = 2*(w+0.29) (w, l in um).

* ---------------------------------------------------------------------------------------
* kawvo_div_tspc vdd vss ck q pdb: one TSPC divide-by-2 (Yuan-Svensson 9-transistor
*   positive-edge flip-flop with its inverted output qb fed back to its data input) and a
*   static output inverter q = not qb.
*   Sizes: minimum L (0.15) for speed; the flip-flop at 0.42-1.0 um is good past 2 GHz in
*   this kit, so 480 MHz at ss_hot leaves a wide margin while keeping the clock gate load
*   (ck drives 2 PMOS + 2 NMOS gates, about 4 fF) small for the buffer. NMOS stacks are
*   0.84 um so the evaluate paths are as fast as the PMOS precharge paths at 1.0 um.
*   The output inverter (N 0.84, P 1.68) drives the next stage's clock or the div4 load
*   (20 fF) with edges under 0.2 ns, so the next stage is clocked cleanly.
*   PD reset: the stages' rail is cut in PD (kawvo_div); a PMOS (gate pdb) holds qb high
*   while it comes back at release. With ck low: x = 0 (MN3 on, MP1 off), y = 1 (MP4
*   precharges, MN6 off), qb = 1 (MP7 and MN8 off, reset PMOS on), q = 0.
.subckt kawvo_div_tspc vdd vss ck q pdb
* stage 1: x = not qb while ck is low
Xp1 a1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 x ck a1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn3 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* stage 2: y precharged while ck is low, evaluates not x while ck is high
Xp4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5 y x b2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn6 b2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* stage 3: qb = not y while ck is high, held while ck is low
Xp7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn8 qb ck b3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn9 b3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* PD reset of qb: minimum PMOS, off in run (gate high); its drain adds under 1 fF to qb.
Xpr qb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* static output inverter
Xon q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xop q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends kawvo_div_tspc

* ---------------------------------------------------------------------------------------
* kawvo_div_dummy vdd vss ckd: the clock gate load of one kawvo_div_tspc stage (the gates of
*   Xp2, Xp4, Xn6, Xn8 at the same sizes), sources and drains on their rails so it draws
*   nothing: outn then sees the same gate load as outp.
.subckt kawvo_div_dummy vdd vss ckd
Xp2 vdd ckd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4 vdd ckd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6 vss ckd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn8 vss ckd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends kawvo_div_dummy

* ---------------------------------------------------------------------------------------
* kawvo_div: PD inverter, header, two stages, dummy.
.subckt kawvo_div vdd vss clk clkd pd div4
* PD inverter; PMOS at L 0.5: off in PD with vdd across it (32 nA at L 0.15, ff_hot)
Xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* PD header of the stages (R12): 60 um x 0.5 um, about 150 Ohm on (25 mV at the
* 0.17 mA mean); at L 0.5 it leaks pA where the stages' off devices leaked 0.18 uA
Xhd vdi pd vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=62.58 ps=62.58
* 2 pF on the stages' rail: an edge's charge moves it by about 10 mV
Xcd vdi vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* clk -> div2 (200 MHz) -> div4 (100 MHz)
Xs1 vdi vss clk div2 pdb kawvo_div_tspc
Xs2 vdi vss div2 div4 pdb kawvo_div_tspc
* div4 held low in PD (the stages' rail is off): minimum NMOS
Xd4 div4 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* matched dummy clock load on clkd
Xdm vdd vss clkd kawvo_div_dummy
.ends kawvo_div

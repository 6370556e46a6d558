* Kawvo divide-by-four: kawvo_div and its TSPC stage (hand-written).
*
* kawvo_div vdd vss clk clkd pd div4
*   Two TSPC divide-by-2 stages in cascade from clk (buffer output outp); clkd is a dummy
*   input on outn with the first stage's clock gate load, so both buffer outputs see equal
*   loads. div4 (about 100 MHz) drives 15 fF of wire plus a logic input (about 5 fF).
*   pd high: every stage's output node is held high (its complement low), the clock is low
*   (the buffer holds outp low in PD), and every node of the stage is then driven: no static
*   path, div4 low. On release the stages start from that known state.
*   Budget: divides by exactly 4 from 340 to 480 MHz at tt, ss_hot, ss_cold, ff_hot;
*   about 0.3 mW running; PD current in the nA range at ff_hot.
*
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
*   PD reset: a PMOS (gate pdb) holds qb high. With ck low: x = 0 (MN3 on, MP1 off),
*   y = 1 (MP4 precharges, MN6 off), qb = 1 (MP7 and MN8 off, reset PMOS on), q = 0.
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
* kawvo_div: PD inverter, two stages, dummy.
.subckt kawvo_div vdd vss clk clkd pd div4
* PD inverter: minimum size, it switches once per power cycle.
Xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* clk -> div2 (200 MHz) -> div4 (100 MHz)
Xs1 vdd vss clk div2 pdb kawvo_div_tspc
Xs2 vdd vss div2 div4 pdb kawvo_div_tspc
* matched dummy clock load on clkd
Xdm vdd vss clkd kawvo_div_dummy
.ends kawvo_div

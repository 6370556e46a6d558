* ----------------------------------------------------------------------------
* divider.spice: TSPC divide-by-four of the Kawvo VCO
* ----------------------------------------------------------------------------

* one finger each: ad = as = 0.29 w, pd = ps = 2 (w + 0.29), w and l in um

* kawvo_div_tspc: a TSPC divide-by-2 (Yuan-Svensson, qb fed back to d) and an output
* inverter; minimum L: good past 2 GHz at 0.42-1.0 um, wide margin at 480 MHz (ss_hot),
* with about 4 fF of clock gate load on the buffer
.subckt kawvo_div_tspc vdd vss ck q pdb
* NMOS stacks 0.84 um: the evaluate paths as fast as the 1.0 um PMOS precharge paths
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
* PD reset of qb while the stages' rail returns at release (ck low: x 0, y 1, qb 1, q 0);
* minimum PMOS, off in run (gate high), under 1 fF on qb
Xpr qb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output inverter N 0.84, P 1.68: edges under 0.2 ns into the next clock or 20 fF
Xon q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xop q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends kawvo_div_tspc

* kawvo_div_dummy: one stage's clock gate load (Xp2, Xp4, Xn6, Xn8), drawing nothing:
* outn sees the load of outp
.subckt kawvo_div_dummy vdd vss ckd
Xp2 vdd ckd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp4 vdd ckd vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn6 vss ckd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn8 vss ckd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends kawvo_div_dummy

* kawvo_div: PD inverter, header, two stages, dummy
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

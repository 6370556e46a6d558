* ----------------------------------------------------------------------------
* core.spice: negative-Gm core of the Kawvo VCO
* ----------------------------------------------------------------------------
.subckt kawvo_core vdd vss tankp tankn vtail vbp vddh vvar vsd1 vsd2 vsd3 vmid pd code0 code1 code2 code3
* Header: PMOS switch, off in power-down; the off tail below it makes a stack of two.
* 300 um at minimum L, Ron about 10 Ohm at Vsg 1.8 V: 15 mV at 1.5 mA.
xhdr vddh pd vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 nf=30 ad=45 as=48 pd=330 ps=350
* Tail: 6 units of 50 um x 0.5 um (L 0.5 for output resistance), 300 um in all, near weak
* inversion at 1.5 mA so that V_SD,sat stays near 0.1 V.
xt0 ps vtail vddh vddh sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96
xt1 ps vtail vddh vddh sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96
xt2 ps vtail vddh vddh sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96
xt3 ps vtail vddh vddh sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96
xt4 ps vtail vddh vddh sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96
xt5 ps vtail vddh vddh sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=55.8 ps=66.96
* PMOS pair: 4 units a side of 24 um (4 fingers of 6 um) at minimum L: short L keeps |Vtp|
* low (0.82 V at tt against 1.13 V at L 0.35); 96 um a side gives gm about 12 mS at 0.75 mA.
* Units are repeated instances (common centroid ABBA ABBA in the layout).
xpa0 tankp gpp ps ps sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xpb0 tankn gpn ps ps sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xpb1 tankn gpn ps ps sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xpa1 tankp gpp ps ps sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xpa2 tankp gpp ps ps sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xpb2 tankn gpn ps ps sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xpb3 tankn gpn ps ps sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xpa3 tankp gpp ps ps sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* PMOS gate coupling: 2 pF MIM (31 um square), ten times the pair's gate capacitance, so
* 90% of the opposite side's swing reaches the gate.
xccp tankn gpp sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xccn tankp gpn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* Gate bias 10 kOhm: tau 22 ns with 2.2 pF (settles within the wake-up), and 20 kOhm
* across the tank in all, eight times the 2.5 kOhm loss budget.
xrgp gpp vbp vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrgn gpn vbp vss sky130_fd_pr__res_high_po w=0.35 l=9.1
* NMOS pair: 4 units a side of 24 um x 0.3 um; L 0.3 gives more gm/C than minimum L
* here and lower flicker noise; gm about 10 mS a side at 0.75 mA.
xna0 tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xnb0 tankn tankp vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xnb1 tankn tankp vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xna1 tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xna2 tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xnb2 tankn tankp vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xnb3 tankn tankp vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xna3 tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* kick-start clamp: 20 um at minimum L on tankp (about 60 Ohm), on in PD and for about
* 30 ns of tail current; at release the coil's current kicks the tank by tens of mV
xclp tankp pdk vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* matched off device on tankn: equal loads on the two tank nodes
xcln tankn vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* release timer (R17): a 1 um x 0.5 um tail copy (5 uA) charges 0.17 pF, so kc trips
* about 30 ns after the tail conducts, at every passive corner; no static path
xks kc vtail vddh vddh sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkr kc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck kc vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* three inverters square the ramp (pdk high while kc is low): N 1 um, P 2 um, minimum L
xip1 k1 kc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1 k1 kc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip2 k2 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 k2 k1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip3 pdk k2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin3 pdk k2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the tank
xtank vdd vss tankp tankn vvar vsd1 vsd2 vsd3 vmid code0 code1 code2 code3 gvp gvn ua0 ub0 kawvo_tank
.ends kawvo_core

* kawvo_core: the negative-Gm core of the Kawvo VCO, hand-written. SKY130, 1.71-1.89 V.
*
* What it is: a complementary cross-coupled pair on the tank, fed from vdd by a PMOS tail
* behind a power-down header, with the tank (kawvo_tank) and two staggered tank clamps.
*  - NMOS pair DC cross-coupled: it sets the tank's common mode at Vgs_n (0.70-0.80 V).
*  - PMOS pair in its own n-well tied to its common source ps. Its gates are AC-coupled to
*    the opposite tank node by MIM and biased at vbp through res_high_po. kawvo_bias sets vbp
*    from a replica of the pair, so that ps sits about 0.32 V under vddh at every corner:
*    this is what closes the stack at 1.71 V, slow and cold, where Vgs_n + Vsg_p reaches
*    1.78 V at 0.75 mA and a DC-coupled stack cannot leave the tail any headroom (review R6).
*  - Tail: PMOS, 75 x the bias diode, 1.5 mA. Header: a PMOS switch, off in power-down, in
*    series with the tail (a stack of two off devices for the leakage at 85 C, review R7).
*  - Kick-start: a clamp on tankp, on in power-down, lets go sharply about 40 ns after
*    release, once the tail current flows. Until then that current runs through the
*    coil into the clamp; at the release the coil's current is a differential initial
*    state of tens of mV. That kick, not noise or a bench seed, starts the carrier
*    (review R5, the kick-started wake-up).
*
* Budget (architecture, core): tail 1.5 mA, loop gain G_neg/G_tank >= 3 at every corner,
* amplitude 0.9-1.2 V peak differential at tt and >= 0.7 V at ss_cold, tail V_SD,sat
* <= 80 mV with >= 50 mV margin, header drop <= 20 mV.
*
* Ports: vdd vss tankp tankn vtail vbp vddh vvar vsd1 vsd2 vsd3 vmid pd code0 code1 code2 code3
*  vtail: tail gate, from kawvo_bias. vbp: PMOS gate bias, from kawvo_bias. vddh: the
*  header's output (the switched supply that kawvo_bias's replica and ladder also use).

.subckt kawvo_core vdd vss tankp tankn vtail vbp vddh vvar vsd1 vsd2 vsd3 vmid pd code0 code1 code2 code3
* Header: 300 um at minimum L, Ron about 10 Ohm at Vsg 1.8 V: 15 mV at 1.5 mA.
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
* Kick-start clamp: 20 um at minimum L on tankp (about 60 Ohm on), on in power-down. Its
* gate follows pd through an RC of 60 ns and two inverters, so it lets go sharply about
* 40 ns after release, once the tail current flows (from about 25 ns). While it holds tankp, that current
* reaches it through tankn and the coil, and the coil carries about 0.75 mA at the
* release: a differential kick of about 40 mV (0.75 mA x sqrt(L/C)).
xclp tankp pdk vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* The same device on tankn, held off, keeps the two tank nodes' loads equal.
xcln tankn vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* Delay: 220 kOhm and 0.27 pF (the first inverter trips about 40 ns after release), then two inverters (1 um / 0.5 um N, 2 um / 0.5 um P at
* L 0.15) that square the edge; they carry no current in power-down (input at vdd).
xrsp pd pdr vss sky130_fd_pr__res_high_po w=0.35 l=220
xcsp pdr vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xip1 pdx pdr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1 pdx pdr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip2 pdk pdx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 pdk pdx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The tank
xtank vdd vss tankp tankn vvar vsd1 vsd2 vsd3 vmid code0 code1 code2 code3 kawvo_tank
.ends kawvo_core

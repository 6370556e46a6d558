* ----------------------------------------------------------------------------
* bias.spice: mirror bias of the Kawvo VCO, with power-down
* ----------------------------------------------------------------------------

* kawvo_vfol: two-stage Miller amplifier, PMOS input, NMOS sink output.
* inp non-inverting, inm inverting; a unity follower when inm is tied to out.
* Runs from vddh (dead in PD) on mirrors of the tail gate: 10 uA and 30 uA.
.subckt kawvo_vfol vddh vss inp inm out vtail
* input pair 4 um x 1 um: 10 uA near weak inversion, offset about 3 mV (1 sigma)
xm1 d1 inm s1 s1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 d2 inp s1 s1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail source 2 um x 0.5 um of the tail's density: 10 uA
xm5 s1 vtail vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror load 2 um x 1 um
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output: NMOS 12 um x 0.5 um at 30 uA (sinks the gate nodes' charge at release)
xm6 out d2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* output source 6 um x 0.5 um: 30 uA
xm7 out vtail vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Miller 0.5 pF with a 5 kOhm zero-nulling resistor
xcm d2 cmz sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xrz cmz out vss sky130_fd_pr__res_high_po w=0.35 l=4.1
.ends kawvo_vfol

* kawvo_vflt: low-pass of the varactor gate bias, with its bypass and DC servo.
* Tuning port (review R13): 100 kOhm into the gate nodes (2 x 22 pF behind the tank's
* 2.25 kOhm) and 2 pF here, inside the follower's servo: vctrl to the gate nodes -3 dB at
* 67 kHz at tt, 54-82 kHz at ss_hot, ss_cold, ff_hot, 1/26 at 1 MHz (.ac, schematic).
* A PLL around the VCO sees this pole. During the first 2-4 us after release the bypass
* shorts the 100 kOhm (pole about 1.6 MHz, the gate nodes alone).
* DC servo: the oscillating slices draw about 0.26 uA from their gate nodes (tt, 1.1 V
* peak); across the bare 100 kOhm that would leave the gates 23 mV low (kawvo_bias with
* a driven tank, 30 us). fb, the follower's inverting input, takes out's DC through
* 1.5 MOhm and in's AC through 3 pF (crossover about 35 kHz): out sits at the follower's
* input at DC, in is what the follower holds at 1 MHz. Left: about 8 mV of sag 2-10 us
* after the bypass opens, back within 1 mV by 20 us (same run).
.subckt kawvo_vflt vss in out byp fb
* 100 kOhm: the follower's noise reaches the gates at about 3 nV/rtHz at 1 MHz
xrf in out vss sky130_fd_pr__res_high_po w=0.35 l=100.3
* bypass: Ron about 250 Ohm at vvar <= 0.55 V; 2 fC of channel charge is 0.05 mV here
xbp in byp out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 pF: holds vvar against the gate nodes' 2f0 common mode
xcf out vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* servo: 1.5 MOhm from out, 3 pF from in
xrs out fb vss sky130_fd_pr__res_high_po w=0.35 l=1500
xcs in fb sky130_fd_pr__cap_mim_m3_1 w=38 l=38
.ends kawvo_vflt

* kawvo_vi: sink of vk / Ra, the replica's current (R10); inm tied to vx in use.
.subckt kawvo_vi vddh vss vk inm vx vd vtail
* amplifier: holds vx at vk
xvi vddh vss vk inm vgvi vtail kawvo_vfol
* sink 16 um x 0.5 um (40 uA): works down to V_DS 0.1 V (vbp 0.29 V at ss_cold)
xnvi vd vgvi vx vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* Ra: two 2 kOhm units (Rb in kawvo_bias is five): 40 uA at Vk2
xra1 vx vra1 vss sky130_fd_pr__res_high_po w=0.35 l=1.9
xra2 vra1 vss vss sky130_fd_pr__res_high_po w=0.35 l=1.9
.ends kawvo_vi

* kawvo_bias. Current: reference 10, tail diode 20, replica 40, ladder 5, taps 36, vmid 32,
* vvar follower 40, replica's V-I amplifier 40: 223 uA (plan 60 uA, doc/failures.md).
.subckt kawvo_bias vdd vss iref pd vddh vtail vbp vctrl vvar vsd1 vsd2 vsd3 vmid
* pdb inverter; PMOS 2.5 um at L 0.5: off in PD with vdd across it (32 nA at 0.84/0.15,
* ff_hot); it lifts about 0.1 pF of switch gates within about 2 ns of release
xipb pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58
xinb pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* iref pin switch, open in PD: the system's off reference then sees no path (R12)
xnis iref pdb nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference diode 4 um x 1 um (long L for matching and the mirrors' output resistance)
xnd nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PD hold of the diode gate at vss (R1)
xndpd nref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* mirror x2 into the tail diode (20 uA)
xnm1 vtd nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* tail diode 4 um x 0.5 um: the tail's unit density (tail 300 um: x75); vtd also feeds
* the bias's own mirrors
xpd vtd vtd vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail gate filter (review R13): the mirrors' noise on vtd (73 nV/rtHz at 1 MHz, tt)
* moved the tank's common mode and, through the coupling MIMs, the varactor gates.
* 3 MOhm into the tail gate's own 1.2 pF: pole about 42 kHz; 6 nV/rtHz left at 1 MHz
* with the resistor's own (.noise, tt; a MIM here would slow the fast start below).
* Bypassed by a transmission gate through the wake-up, as the gate-bias filter.
xrt vtd vtail vss sky130_fd_pr__res_high_po w=0.35 l=3000
* 4 um each: about 1 kOhm, so the fast start reaches vtd too; their channel charges
* cancel in part at the opening
xtgn vtd byp vtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgp vtd pa vtail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vtail pull-up in PD: the tail is off and its gate not left floating; L 0.5: off
* while running, its leakage lands on the filtered gate (10 nA at L 0.15, ff_hot)
xpu vtail pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fast start: 1.8 pF held at vss in PD, shared at release with the tail gate (about
* 1.2 pF) and vtd's mirrors (about 0.3 pF, through the bypass): vtail lands near 0.8 V
* at 1.71 V, under the bypass's dead zone (0.8-1.1 V at ss_cold)
xcfs xfs vss sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
* its hold in PD; L 0.5, as its leakage lands on the filtered gate while running
xnfs xfs pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* share switch: two 6 um x 0.15 um in series, the drive of one 3 um (L 0.5 shared too
* slowly); the stack cuts the off leakage (80 nA at ff_hot in PD for one 2 um device)
xpfs vtail pd xfsm vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpfs2 xfsm pd xfs vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* NMOS share 2 um x 0.5 um: the PMOS stops near |Vtp| + body effect (about 1.15 V at
* ss_cold); this one carries the share on down to the landing value
xnsh vtail pdb xfs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the same for vtd and its mirrors (about 0.3 pF): 0.4 pF, so that no share crosses the
* bypass, which barely conducts between 0.8 and 1.1 V at ss_cold
xcfd xfd vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xnfd xfd pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpfd vtd pd xfd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsd vtd pdb xfd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Replica (R10): vddh, 10 kOhm, a 4/75 copy of a pair side, sunk by a V-I converter of
* Vk2 over 4 kOhm of the same res_high_po units: drop = 2.5 x Vk2 = 0.40 V at 1.8 V,
* at every res corner, so the pair's common source sits 0.40 V under vddh.
* branch cut from vddh in PD (vbp is held at vss then); L 0.5 for its leakage, 16 um
* so that its drop at 40 uA stays a few mV
xrsw vrt pd vddh vddh sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* Rb: five 2 kOhm units; 40 uA rather than 10 uA: vbp settles with tau about 0.15 us
* where 40 kOhm took 0.37 us (doc/failures.md)
xrb1 vrt vrb1 vss sky130_fd_pr__res_high_po w=0.35 l=1.9
xrb2 vrb1 vrb2 vss sky130_fd_pr__res_high_po w=0.35 l=1.9
xrb3 vrb2 vrb3 vss sky130_fd_pr__res_high_po w=0.35 l=1.9
xrb4 vrb3 vrb4 vss sky130_fd_pr__res_high_po w=0.35 l=1.9
xrb5 vrb4 vpsr vss sky130_fd_pr__res_high_po w=0.35 l=1.9
* replica: 5.12 um x 0.15 um in its own well (4/75 of a pair side at 40 uA)
xprep vbp vbp vpsr vpsr sky130_fd_pr__pfet_01v8 w=5.12 l=0.15 nf=2 ad=0.74 as=1.48 pd=5.86 ps=11.72
* V-I sink of Vk2 / Ra (kawvo_vi below)
xvic vddh vss vk2 vx vx vbp vtd kawvo_vi
* vbp: 1 pF of decoupling, and a pull-down in PD
xcbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xnbp vbp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Ladder, 355 kOhm from vddh: 5 uA. Vk1..Vk3 (0.02, 0.16, 0.30 V): steps at vctrl
* 0.55, 0.95 and 1.35 V at tt. It only feeds gates.
xrl4 vddh vk3 vss sky130_fd_pr__res_high_po w=0.35 l=297.2
xrl3 vk3 vk2 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl2 vk2 vk1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl1 vk1 vlb vss sky130_fd_pr__res_high_po w=0.35 l=1.7
* The ladder's foot opens in PD (no path from vddh to vss); about 7 mV at 5 uA running.
xlsw vlb pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vmid, the bank's off-state bias: a pfet_01v8 follower on vk1 (vmid = 0.02 V + Vsg, about
* 1.0 V at tt, 1.1 V at ss_cold; on vk2 it gave 2.02 V of gate oxide at ss_cold),
* 16 um x 0.5 um, pulled up by 32 uA (6.4 um of the tail's density; 8 uA settled
* in 0.35 us at code 0); sinks the bank's
* 4.5 pC at release at once
xfm vss vk1 vmid vmid sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xsm vmid vtd vddh vddh sky130_fd_pr__pfet_01v8 w=6.4 l=0.5 ad=1.86 as=1.86 pd=13.38 ps=13.38
xcvm vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* vmid held at vdd in PD: the follower then only pulls down at release
xpvm vmid pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Tap followers: 24 um x 1 um pfet (the slices' L), n-well at vdd (as the slices);
* 12 uA sources (2.4 um of the tail's density) on the filtered tail gate (on vtd, the
* mirrors' noise put 29 of the tap's 36 nV/rtHz at 1 MHz, tt); 1 pF on each tap
xf1 fdrn vk1 vsd1 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74
xs1 vsd1 vtail vddh vddh sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
xc1 vsd1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xf2 fdrn vk2 vsd2 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74
xs2 vsd2 vtail vddh vddh sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
xc2 vsd2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xf3 fdrn vk3 vsd3 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74
xs3 vsd3 vtail vddh vddh sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
xc3 vsd3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* tap fast start: taps held at vdd in PD, followers' drains cut from vss
xfsw fdrn pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt1 vsd1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt2 vsd2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt3 vsd3 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vvar divider, k = 0.35 (R11): 1.95 MOhm over 1.05 MOhm, 0.5 uA from the control pin at
* 1.5 V; its foot opens in PD.
xrv1 vctrl vdiv vss sky130_fd_pr__res_high_po w=0.35 l=1955.1
xrv2 vdiv vft vss sky130_fd_pr__res_high_po w=0.35 l=1051.5
* foot switch 2 um x 0.5 um: 1 kOhm (0.1% of the ratio), little leakage at L 0.5
xvft vft pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Wake divider: 390 kOhm over 208 kOhm and two 1 kOhm foot switches, its tap joined to
* vdiv, on from release until the bypass opens: vdiv settles in about 15 ns where the
* 3 MOhm alone takes about 0.4 us. It draws 2.5 uA from the control pin at 1.5 V for
* those 2-4 us only; then its tap is cut from vdiv and its foot opens.
xrw1 vctrl vwt vss sky130_fd_pr__res_high_po w=0.35 l=391
xrw2 vwt vwf vss sky130_fd_pr__res_high_po w=0.35 l=209.1
xvw1 vwf byp vwm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvw2 vwm pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tap switch: carries only the two ratios' difference while on
xvwt vwt byp vdiv vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vvar follower: sinks the 12 pC that the tank's common-mode step pushes into each gate
* node at release, through the bypass of the filter
xvb vddh vss vdiv vfb vvf vtd kawvo_vfol
xvf vss vvf vvar byp vfb kawvo_vflt
* Bypass hold: pd through 2 MOhm into 1.5 pF (tau 3 us), a low-threshold inverter
* (weak PMOS) and a second inverter: byp falls 2-4 us after release, after every bench's
* window. No static path in PD (both inputs at a rail; off devices at L >= 0.5).
xrd pd rd vss sky130_fd_pr__res_high_po w=0.35 l=2000
xcd rd vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xida pa rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xina pa rd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidb byp pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinb2 byp pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kawvo_bias

* ----------------------------------------------------------------------------
* bias.spice: mirror bias of the Kawvo VCO, with power-down
* ----------------------------------------------------------------------------

* kawvo_vfol: two-stage Miller amplifier, PMOS input, NMOS sink output
* from vddh (dead in PD) on tail-gate mirrors: 10 uA and 30 uA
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
* Miller 0.5 pF; zero-nulling 10 kOhm, well above 1/gm of xm6: a left-half-plane zero
* near unity gain holds 60 deg with passives low (5 kOhm left 57.9 deg at ff, -40 C)
xcm d2 cmz sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xrz cmz out vss sky130_fd_pr__res_high_po w=0.35 l=8.2
.ends kawvo_vfol

* kawvo_vflt: vvar low-pass (R13) with its wake-up bypass
* vctrl to the gates -3 dB at 67 kHz at tt, 54-82 kHz over corners: a pole a PLL sees
.subckt kawvo_vflt vss in out byp
* 100 kOhm: the follower's noise reaches the gates at about 3 nV/rtHz at 1 MHz
xrf in out vss sky130_fd_pr__res_high_po w=0.35 l=100.3
* bypass: Ron about 250 Ohm at vvar <= 0.55 V; 2 fC of channel charge is 0.05 mV here
xbp in byp out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 pF: holds vvar against the gate nodes' 2f0 common mode
xcf out vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* No DC servo: the slices draw no DC gate current (the kit models no tunnelling), so the
* filter drops only leakage. The 0.26 uA once seen was ngspice's charge error at reltol 1e-3.
.ends kawvo_vflt

* kawvo_vi: sink of vk / Ra, the replica's current (R10)
.subckt kawvo_vi vddh vss vk inm vx vd vtail
* amplifier: holds vx at vk
xvi vddh vss vk inm vgvi vtail kawvo_vfol
* sink 16 um x 0.5 um (40 uA): works down to V_DS 0.1 V (vbp 0.29 V at ss_cold)
xnvi vd vgvi vx vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* Ra: two 2 kOhm units (Rb in kawvo_bias is five): 40 uA at Vk2
xra1 vx vra1 vss sky130_fd_pr__res_high_po w=0.35 l=1.9
xra2 vra1 vss vss sky130_fd_pr__res_high_po w=0.35 l=1.9
.ends kawvo_vi

* kawvo_bias: 287 uA (plan 60 uA, doc/failures.md): reference 10, tail diode 20,
* replica 40, ladder 5, taps 36, vmid 96, vvar follower 40, replica's V-I amplifier 40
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
* tail gate filter (R13): 3 MOhm into the gate's 1.2 pF, pole 42 kHz: the mirrors'
* 73 nV/rtHz on vtd leaves 6 nV/rtHz at 1 MHz (.noise, tt); bypassed through the wake-up
xrt vtd vtail vss sky130_fd_pr__res_high_po w=0.35 l=3000
* 4 um each: about 1 kOhm, so the fast start reaches vtd too; their channel charges
* cancel in part at the opening
xtgn vtd byp vtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgp vtd pa vtail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vtail pull-up in PD: the tail is off and its gate not left floating; L 0.5: off
* while running, its leakage lands on the filtered gate (10 nA at L 0.15, ff_hot)
xpu vtail pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fast start: 1.8 pF held at vss in PD, shared at release with vtail (1.2 pF) and vtd
* (0.3 pF): vtail lands near 0.8 V at 1.71 V, under the bypass's 0.8-1.1 V dead zone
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
* replica (R10): 10 kOhm from vddh, a 4/75 pair side, sunk by Vk2 / 4 kOhm: drop 2.5 Vk2
* = 0.40 V under vddh at every res corner
* branch cut from vddh in PD; 16 um at L 0.5: a few mV at 40 uA, little leakage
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
* 1.0 V at tt, 1.1 V at ss_cold; on vk2: 2.02 V of gate oxide at ss_cold), 48 um x 0.5 um,
* pulled up by 96 uA (xsm, 19.2 um of the tail's density): it sinks the bank's 4.5 pC at
* release, and the pull-up sources the 8.5 pC that bit 3 draws when switched off in about
* 0.1 us (R20; 32 uA before); the follower grew with it, so vmid keeps its value
xfm vss vk1 vmid vmid sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
xsm vmid vtd vddh vddh sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 nf=4 ad=2.78 as=2.78 pd=21.98 ps=21.98
xcvm vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* vmid held at vdd in PD: the follower then only pulls down at release
xpvm vmid pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tap followers: 24 um x 1 um (the slices' L), n-well at vdd as the slices; 12 uA sources
* (2.4 um) on the filtered tail gate (vtd gave 29 of 36 nV/rtHz at 1 MHz); 1 pF a tap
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
* wake divider 390 k / 208 k, tap on vdiv until the bypass opens: vdiv settles in 15 ns
* (0.4 us on the 3 MOhm alone); 2.5 uA from the control pin at 1.5 V, for 2-4 us only
xrw1 vctrl vwt vss sky130_fd_pr__res_high_po w=0.35 l=391
xrw2 vwt vwf vss sky130_fd_pr__res_high_po w=0.35 l=209.1
xvw1 vwf byp vwm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvw2 vwm pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tap switch: carries only the two ratios' difference while on
xvwt vwt byp vdiv vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vvar follower: sinks the 12 pC that the tank's common-mode step pushes into each gate
* node at release, through the bypass of the filter
xvb vddh vss vdiv vvf vvf vtd kawvo_vfol
xvf vss vvf vvar byp kawvo_vflt
* bypass hold: 1.5 pF charged in PD, run down through 2 MOhm into pd (tau 3 us), a
* low-threshold inverter (weak PMOS), a second inverter: byp falls 2-4 us after every
* release; no static path in PD
xrd pd rd vss sky130_fd_pr__res_high_po w=0.35 l=2000
xcd rd vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* timer reset (R18): 2 um at minimum L charges xcd to 90% within 10 ns of pd rising (tt), so
* even a 20 ns pulse restarts the whole bypass (the 2 MOhm alone needed about 1 us of PD)
xrdp rd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xida pa rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xina pa rd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidb byp pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinb2 byp pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kawvo_bias

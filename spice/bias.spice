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

* kawvo_vtun: tuning-port follower, two-stage Miller, drives vvar and both gate nodes
.subckt kawvo_vtun vddh vss inp inm out vtail
* input pair 160 um x 1 um at 100 uA each: gm about 1.3 mS; its noise and the mirror's set
* the gates' noise at 1 MHz, where the port passes it unfiltered
xm1 d1 inm s1 s1 sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=24.65 pd=169.28 ps=179.86
xm2 d2 inp s1 s1 sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=24.65 pd=169.28 ps=179.86
* tail source 40 um x 0.5 um of the tail's density: 200 uA
xm5 s1 vtail vddh vddh sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=42.32 ps=50.78
* mirror load 24 um x 4 um: W/L 6 keeps d1 under 0.8 V at ss_cold; the area cuts its flicker
* noise, which set half of the gates' 20 nV/rtHz with 4 um x 2 um
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=4 ad=3.48 as=4.18 pd=27.48 ps=32.98
xm4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 nf=4 ad=3.48 as=4.18 pd=27.48 ps=32.98
* output: NMOS 16 um x 0.5 um against a 200 uA source; sinks the gate nodes' charge
xm6 out d2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.78 pd=18.32 ps=21.98
xm7 out vtail vddh vddh sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=6.96 pd=42.32 ps=50.78
* Miller 8 pF with a zero-nulling resistor
xcm d2 cmz sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xrz cmz out vss sky130_fd_pr__res_high_po w=0.35 l=1.9
.ends kawvo_vtun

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

* kawvo_bias: 726 uA (plan 60 uA, doc/failures.md): reference 10, tail diode 20,
* replica 40, ladder 40, taps 144, vmid 32, tuning follower 400, replica's V-I amplifier 40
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
* Ladder, eight 355 kOhm strings from vddh: 40 uA. Vk1..Vk3 (0.02, 0.16, 0.30 V): steps at
* vctrl 0.55, 0.95 and 1.35 V at tt. Eight strings rather than one cut the taps' thermal
* noise by 9 dB (the ladder made most of taps 2 and 3's noise, R22).
xrl4_0 vddh vk3 vss sky130_fd_pr__res_high_po w=0.35 l=297.2
xrl3_0 vk3 vk2 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl2_0 vk2 vk1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl1_0 vk1 vlb vss sky130_fd_pr__res_high_po w=0.35 l=1.7
xrl4_1 vddh vk3 vss sky130_fd_pr__res_high_po w=0.35 l=297.2
xrl3_1 vk3 vk2 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl2_1 vk2 vk1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl1_1 vk1 vlb vss sky130_fd_pr__res_high_po w=0.35 l=1.7
xrl4_2 vddh vk3 vss sky130_fd_pr__res_high_po w=0.35 l=297.2
xrl3_2 vk3 vk2 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl2_2 vk2 vk1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl1_2 vk1 vlb vss sky130_fd_pr__res_high_po w=0.35 l=1.7
xrl4_3 vddh vk3 vss sky130_fd_pr__res_high_po w=0.35 l=297.2
xrl3_3 vk3 vk2 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl2_3 vk2 vk1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl1_3 vk1 vlb vss sky130_fd_pr__res_high_po w=0.35 l=1.7
xrl4_4 vddh vk3 vss sky130_fd_pr__res_high_po w=0.35 l=297.2
xrl3_4 vk3 vk2 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl2_4 vk2 vk1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl1_4 vk1 vlb vss sky130_fd_pr__res_high_po w=0.35 l=1.7
xrl4_5 vddh vk3 vss sky130_fd_pr__res_high_po w=0.35 l=297.2
xrl3_5 vk3 vk2 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl2_5 vk2 vk1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl1_5 vk1 vlb vss sky130_fd_pr__res_high_po w=0.35 l=1.7
xrl4_6 vddh vk3 vss sky130_fd_pr__res_high_po w=0.35 l=297.2
xrl3_6 vk3 vk2 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl2_6 vk2 vk1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl1_6 vk1 vlb vss sky130_fd_pr__res_high_po w=0.35 l=1.7
xrl4_7 vddh vk3 vss sky130_fd_pr__res_high_po w=0.35 l=297.2
xrl3_7 vk3 vk2 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl2_7 vk2 vk1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl1_7 vk1 vlb vss sky130_fd_pr__res_high_po w=0.35 l=1.7
* The ladder's foot opens in PD (no path from vddh to vss); about 7 mV at 40 uA running.
xlsw vlb pdb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* vmid, the bank's off-state bias: a pfet_01v8 follower on vk1 (vmid = 0.02 V + Vsg, about
* 1.0 V at tt, 1.1 V at ss_cold; on vk2: 2.02 V of gate oxide at ss_cold), 16 um x 0.5 um,
* pulled up by 32 uA (xsm, 6.4 um of the tail's density). vmid only feeds the bit
* inverters' sources; each bit's off transition is set by its own pull-up (R28).
xfm vss vk1 vmid vmid sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.78 pd=18.32 ps=21.98
xsm vmid vtd vddh vddh sky130_fd_pr__pfet_01v8 w=6.4 l=0.5 nf=2 ad=0.93 as=1.86 pd=7.98 ps=15.96
xcvm vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* vmid held at vdd in PD: the follower then only pulls down at release
xpvm vmid pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tap followers: 96 um x 1 um (the slices' L), n-well at vdd as the slices; 48 uA sources
* (9.6 um) on the filtered tail gate (vtd gave 29 of 36 nV/rtHz at 1 MHz); four times the
* width and current of the first cut keep Vsg and halve the noise; 1 pF a tap
xf1 fdrn vk1 vsd1 vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=24 ad=13.92 as=13.92 pd=102.96 ps=102.96
xs1 vsd1 vtail vddh vddh sky130_fd_pr__pfet_01v8 w=9.6 l=0.5 nf=2 ad=1.39 as=2.78 pd=10.78 ps=21.56
xc1 vsd1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xf2 fdrn vk2 vsd2 vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=24 ad=13.92 as=13.92 pd=102.96 ps=102.96
xs2 vsd2 vtail vddh vddh sky130_fd_pr__pfet_01v8 w=9.6 l=0.5 nf=2 ad=1.39 as=2.78 pd=10.78 ps=21.56
xc2 vsd2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xf3 fdrn vk3 vsd3 vdd sky130_fd_pr__pfet_01v8 w=96 l=1 nf=24 ad=13.92 as=13.92 pd=102.96 ps=102.96
xs3 vsd3 vtail vddh vddh sky130_fd_pr__pfet_01v8 w=9.6 l=0.5 nf=2 ad=1.39 as=2.78 pd=10.78 ps=21.56
xc3 vsd3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* tap fast start: taps held at vdd in PD, followers' drains cut from vss
xfsw fdrn pdb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpt1 vsd1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt2 vsd2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt3 vsd3 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* control attenuator, k = 0.35: 19.5 MOhm over 10.5 MOhm, each shunted by a MIM of the same
* time constant, so the ratio holds from DC up and the resistors' noise is filtered at about
* 1.5 kHz. Its foot opens in PD: the two sections then carry no current and decay together,
* and at release vdiv lands on 0.35 vctrl whatever the length of the PD. 30 MOhm rather
* than 3 puts 30-50 nA on the pin.
xrv1 vctrl vdiv vss sky130_fd_pr__res_high_po w=0.35 l=19551
xrv2 vdiv vft vss sky130_fd_pr__res_high_po w=0.35 l=10515
* top plates on vdiv; C1 / C2 = R2 / R1, trimmed for the follower's gate and the
* resistors' own capacitance (.ac, 0.1% from DC to 1 MHz at tt)
xcv1 vdiv vctrl sky130_fd_pr__cap_mim_m3_1 w=47.6 l=47.6
xcv2 vdiv vft sky130_fd_pr__cap_mim_m3_1 w=63 l=63
* foot switch 8 um at minimum L: 150 Ohm, whose noise reaches vdiv through C2 (1 kOhm gave 2 nV/rtHz)
xvft vft pdb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Wake divider: 13 over 7 equal units of about 1 kOhm (0.35, within 0.05% of the attenuator's
* ratio at every res corner), tapped onto vdiv while byp is high. The follower's input pair
* turns on at release and kicks vdiv through its Cgs; the tap holds vdiv against that with a
* time constant of about 0.1 us. It draws 43 uA from the pin at 0.9 V and 72 uA at 1.5 V
* (tt), during the bypass only: 16-21 pC a release, which a PLL's loop filter must supply.
xrw1_0 vctrl vw1 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw1_1 vw1 vw2 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw1_2 vw2 vw3 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw1_3 vw3 vw4 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw1_4 vw4 vw5 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw1_5 vw5 vw6 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw1_6 vw6 vw7 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw1_7 vw7 vw8 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw1_8 vw8 vw9 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw1_9 vw9 vw10 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw1_10 vw10 vw11 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw1_11 vw11 vw12 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw1_12 vw12 vwt vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw2_0 vwt vwl1 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw2_1 vwl1 vwl2 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw2_2 vwl2 vwl3 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw2_3 vwl3 vwl4 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw2_4 vwl4 vwl5 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw2_5 vwl5 vwl6 vss sky130_fd_pr__res_high_po w=0.69 l=1
xrw2_6 vwl6 vwf vss sky130_fd_pr__res_high_po w=0.69 l=0.89
* foot, off in PD: two 40 um switches, about 85 Ohm, which the last unit's 0.89 um leaves out
xvw1 vwf byp vwm vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=42.32 ps=50.78
xvw2 vwm pdb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=6.96 pd=42.32 ps=50.78
* tap switch, two 4 um at minimum L (about 1 kOhm each): vdiv follows the tap with 0.15 us;
* its opening leaves about 0.2 mV on vdiv. The pdb half keeps vdiv off the pin in PD, where
* the lower arm is open.
xvwt vwt byp vwu vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xvwu vwu pdb vdiv vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* tuning follower: drives vvar and the gate nodes directly
xvb vddh vss vdiv vvar vvar vtail kawvo_vtun
xcvv vvar vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* bypass hold: 1.5 pF charged in PD, run down through 250 kOhm into pd, a low-threshold
* inverter (weak PMOS), a second inverter: byp falls 0.3-0.5 us after every release, once the
* tail gate and the wake divider's tap have settled; no static path in PD
xrd pd rd vss sky130_fd_pr__res_high_po w=0.35 l=250
xcd rd vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* timer reset (R18): 2 um at minimum L charges xcd to 90% within 10 ns of pd rising (tt), so
* even a 20 ns pulse restarts the whole bypass
xrdp rd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xida pa rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xina pa rd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidb byp pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinb2 byp pa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kawvo_bias

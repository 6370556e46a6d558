* kawvo_bias: mirror bias with power-down and fast start, hand-written. SKY130, 1.71-1.89 V.
*
* What it is:
*  - iref (10 uA from the system, off in power-down) into an NMOS diode whose gate is held
*    at vss in power-down (review R1). Mirrors: x2 into the tail's PMOS diode (20 uA, the
*    tail is 75 x that diode: 1.5 mA) and x1 into the replica branch.
*  - Fast start (review R5): vtail is held at vdd in power-down; at release a MIM that was
*    held at vss shares its charge with the tail gate and drops vtail near its running value
*    in a few ns, where 20 uA alone would take about 40 ns.
*  - Replica for vbp: a 1/75 copy of one side of the PMOS pair, its source 32 kOhm under
*    vddh at 10 uA, gives vbp = vddh - 0.32 V - Vsg_p. The pair's common source then sits
*    0.32 V under vddh at every corner, which is the tail's headroom. vbp is pulled to vss
*    in power-down, so that the pair conducts from the first ns after release.
*  - Ladder from vddh, its foot open in power-down (no static path): Vk1..Vk3 (0.02, 0.16,
*    0.30 V: steps at vctrl 0.55, 0.95 and 1.35 V at tt; Vk3 is the
*    highest that leaves the top tap's source 0.1 V of headroom at 1.71 V, slow and cold) for the varactor taps.
*  - vmid (about 1.0 V) for the bank's off-state bias: a follower on Vk1.
*  - Tap followers: a pfet_01v8 in an n-well at vdd, like the varactor slices, with its gate
*    on Vk and its source on the tap, fed with 12 uA from a mirror of the tail gate: the tap
*    is Vk + |Vsg| with the slices' own body effect, so the slice steps where vvar crosses
*    Vk at every corner.
*  - vvar = 0.35 x vctrl (second review, case 1): a 1 MOhm res_high_po divider, always
*    connected, then a unity-gain follower (kawvo_vfol) that settles the varactor gates
*    within about 100 ns of release.
*  - pdb, the inverse of pd, for the PD pull-up of vtail.
*
* Budget: reference 10, tail diode 20, replica 10, ladder 5, tap followers 36, vmid 8 and
* the vvar follower 40: 129 uA, over the plan's 60 uA (docs/failures.md); running power
* keeps its margin (3 mW against 6.5 mW).
*
* Ports: vdd vss iref pd vddh vtail vbp vctrl vvar vsd1 vsd2 vsd3 vmid

.subckt kawvo_vfol vddh vss inp out vtail
* Unity-gain follower for vvar (0.1-0.53 V): a PMOS-input two-stage amplifier, its output
* an NMOS that sinks the gate nodes' charge at release with as much current as it needs.
* Runs from vddh (dead in power-down) on mirrors of the tail gate: 10 uA and 30 uA.
* Input pair 4 um x 1 um: 10 uA near weak inversion, offset about 3 mV (1 sigma).
xm1 d1 out s1 s1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 d2 inp s1 s1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Tail source 2 um x 0.5 um of the tail's density: 10 uA.
xm5 s1 vtail vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mirror load 2 um x 1 um.
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Output: NMOS 12 um x 0.5 um at 30 uA (6 x the load's density); PMOS source 6 um x 0.5 um.
xm6 out d2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm7 out vtail vddh vddh sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Miller compensation 0.5 pF with a 5 kOhm zero-nulling resistor.
xcm d2 cmz sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xrz cmz out vss sky130_fd_pr__res_high_po w=0.35 l=4.1
.ends kawvo_vfol


.subckt kawvo_bias vdd vss iref pd vddh vtail vbp vctrl vvar vsd1 vsd2 vsd3 vmid
* pdb inverter: it drives the vtail and tap pull-ups' gates and the followers' drain switch.
xipb pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinb pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Reference diode: 4 um x 1 um (long L for matching and output resistance of the mirrors).
xnd iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PD hold of the diode gate at vss (R1): the reference is off in PD, so this carries nothing.
xndpd iref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Mirror x2 into the tail diode (20 uA).
xnm1 vtail iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Tail diode: 4 um x 0.5 um, the tail's unit density (tail 300 um: x75).
xpd vtail vtail vddh vddh sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vtail pull-up in PD (pdb low): the tail is off and its gate not left floating.
xpu vtail pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Fast start: 0.9 pF held at vss in PD, shared with the tail gate (about 1.2 pF) at release.
xcfs xfs vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xnfs xfs pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpfs vtail pd xfs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Replica: 32 kOhm, then 1.28 um x 0.15 um of pfet in its own well (1/75 of a pair side),
* sunk by a x1 mirror (10 uA).
* The replica's branch is cut from vddh in PD: vbp is held at vss then, and the header's
* leakage into vddh (about 14 uA at 85 C) would otherwise flow down this branch.
xrsw vrt pd vddh vddh sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdr vrt vpsr vss sky130_fd_pr__res_high_po w=0.35 l=31.2
xprep vbp vbp vpsr vpsr sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.37 as=0.37 pd=3.14 ps=3.14
xnrep vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vbp: 1 pF of decoupling, and a pull-down in PD.
xcbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xnbp vbp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Ladder, 355 kOhm from vddh: 5 uA. It only feeds gates, so nothing the tank does at
* release reaches it.
xrl4 vddh vk3 vss sky130_fd_pr__res_high_po w=0.35 l=297.2
xrl3 vk3 vk2 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl2 vk2 vk1 vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrl1 vk1 vlb vss sky130_fd_pr__res_high_po w=0.35 l=1.7
* The ladder's foot opens in PD (no path from vddh to vss); about 7 mV at 5 uA running.
xlsw vlb pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vmid, the bank's off-state bias: a pfet_01v8 follower on vk1 (vmid = 0.02 V + Vsg, about
* 1.0 V at tt, 1.1 V at ss_cold, lower at ff where the supply is highest; on vk2 it gave
* 2.02 V of gate oxide at ss_cold), 16 um x 0.5 um, pulled up by 8 uA
* (1.6 um of the tail's density). At release the tank's common-mode step pushes about
* 4.5 pC through the off units' MIMs into vmid; the follower sinks it at once, where a
* ladder tap took about 600 ns (docs/failures.md). In PD its gate sits at vddh: off.
xfm vss vk1 vmid vmid sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xsm vmid vtail vddh vddh sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 ad=0.46 as=0.46 pd=4.18 ps=4.18
xcvm vmid vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* vmid is held at vdd in PD, so that at release the follower only ever has to pull it
* down, which it does strongly (8 uA would take about 0.5 us to lift the bank's nodes).
xpvm vmid pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Tap followers: 24 um x 1 um pfet (the slices' L), n-well at vdd (as the slices); 12 uA
* sources, 2.4 um of the tail's density (1.5 mA x 2.4 / 300); 1 pF of decoupling on each
* tap. Each tap also carries the channels of six slices (about 12 pF): 12 uA rather than
* the first cut's 4 uA brings the tap's settling from about 200 ns to about 70 ns.
xf1 fdrn vk1 vsd1 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74
xs1 vsd1 vtail vddh vddh sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
xc1 vsd1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xf2 fdrn vk2 vsd2 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74
xs2 vsd2 vtail vddh vddh sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
xc2 vsd2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xf3 fdrn vk3 vsd3 vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74
xs3 vsd3 vtail vddh vddh sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
xc3 vsd3 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Tap fast start: in PD the taps are held at vdd and the followers' drains are cut off
* from vss (no static path); at release the followers pull the taps down to their value
* at once, where the 4 uA sources alone would take about 150 ns to lift them.
xfsw fdrn pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt1 vsd1 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt2 vsd2 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpt3 vsd3 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vvar divider: 650 kOhm over 350 kOhm, k = 0.35: it draws 1.5 uA from the control pin
* at 1.5 V. Its output vdiv drives the varactor gates through the follower below.
xrv1 vctrl vdiv vss sky130_fd_pr__res_high_po w=0.35 l=651.7
xrv2 vdiv vss vss sky130_fd_pr__res_high_po w=0.35 l=350.5
* vvar follower: the varactor gates are AC-coupled to the tank, whose common mode steps
* from 0 to 0.75 V at release and pushes about 12 pC into each gate node; through the divider's
* 240 kOhm that would take 4 us to leave (docs/failures.md). The follower takes it out
* in about 100 ns.
xvb vddh vss vdiv vvar vtail kawvo_vfol
.ends kawvo_bias

* ----------------------------------------------------------------------------
* tank.spice: varactors, MIM bank and fixed MIM of the tank
* ----------------------------------------------------------------------------
.subckt kawvo_bank_unit tankp tankn vss gate vsb a b
* one LSB unit, MIM - switch - MIM: two 14.5 um MIMs in series, 0.19 pF across the tank
* when on; the off switch leaves a few fF of junction in series
xca tankp a sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
* first node of each MIM is its top plate: the tank side, away from the substrate
xcb tankn b sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
* W 8 um at minimum L: Ron about 45 Ohm at Vgs 1.8 V, so the unit's Q is about 45 at
* 400 MHz; its two junctions (about 8 fF each when off) keep the on/off ratio near 20.
xsw a gate b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 100 kOhm bias resistors: a tau of 40 ns with the MIM, and 15 units x 2 x 100 kOhm in
* parallel still leave about 13 kOhm across the tank.
xra a vsb vss sky130_fd_pr__res_high_po w=0.35 l=100
xrb b vsb vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends kawvo_bank_unit

.subckt kawvo_bank_bias vmid vss code vsb
* bit bias: an inverter from vmid; code 1: vsb = 0 (switch on), code 0: vsb = vmid
* pull-up 4 um in four fingers (0.42 um took bit 3 about 1 us to turn off, R28): the off
* transition is now set by vmid's pull-up refilling each unit through its 2 x 100 kOhm. L 0.5:
* in PD, with the bit on, vmid sits at vdd across it (four at L 0.15 leaked 0.6 uA at ff_hot)
xp vsb code vmid vmid sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=1.08 as=0.72 pd=8.16 ps=5.44
xn vsb code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kawvo_bank_bias

.subckt kawvo_var_side tank gv vvar vsd1 vsd2 vsd3 vdd vss
* one side of the varactor: coupling MIM, gate bias resistor and three slices
* coupling MIM 16 pF (90 um square): 2.6 x the slices' largest C; the tank sees about
* half of the slices' swing
xcc tank gv sky130_fd_pr__cap_mim_m3_1 w=90 l=90
* gate bias 2.25 kOhm from the vvar filter: tau 50 ns with the gate node's 22 pF, settled
* 0.35 us after the kick-start's common-mode step (4.5 kOhm: 0.6 us, doc/failures.md)
xrb gv vvar vss sky130_fd_pr__res_high_po w=0.35 l=1.8
* slices 300 um x 1 um (60 fingers of 5 um): 2.06 pF inverted, 0.56 pF depleted; L 1: ratio
* 3.7 against 3.3 at L 0.5, less overlap; n-well at vdd (inversion mode); each steps at
* vvar = Vk + 0.17 V at tt, ss_cold, ff_hot (R2); doubled from 150 um (doc/failures.md)
xv1 vsd1 gv vsd1 vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4
xv2 vsd2 gv vsd2 vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4
xv3 vsd3 gv vsd3 vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=60 ad=43.5 as=43.5 pd=317.4 ps=317.4
.ends kawvo_var_side

.subckt kawvo_tank vdd vss tankp tankn vvar vsd1 vsd2 vsd3 vmid code0 code1 code2 code3 gvp gvn ua0 ub0
* gvp, gvn, ua0, ub0 are ports: the benches probe them on schematic and extraction alike
* fixed MIM 4.5 pF in two 33.3 um squares (halves the edge term's spread), sized on the
* extracted core without Magic's met4-met3 term over the MIMs (doc/extraction.md): code 8
* at 0.9 V 393.7 MHz at tt (32.3 um: 400.2 MHz)
xcf1 tankp tankn sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3
xcf2 tankp tankn sky130_fd_pr__cap_mim_m3_1 w=33.3 l=33.3
* varactor, both sides
xvp tankp gvp vvar vsd1 vsd2 vsd3 vdd vss kawvo_var_side
xvn tankn gvn vvar vsd1 vsd2 vsd3 vdd vss kawvo_var_side
* bit biases
xbb0 vmid vss code0 vsb0 kawvo_bank_bias
xbb1 vmid vss code1 vsb1 kawvo_bank_bias
xbb2 vmid vss code2 vsb2 kawvo_bank_bias
xbb3 vmid vss code3 vsb3 kawvo_bank_bias
* bank: bit 0 one unit, bit 1 two, bit 2 four, bit 3 eight (repeated instances, no m=)
xu0_0 tankp tankn vss code0 vsb0 ua0 ub0 kawvo_bank_unit
xu1_0 tankp tankn vss code1 vsb1 ua1_0 ub1_0 kawvo_bank_unit
xu1_1 tankp tankn vss code1 vsb1 ua1_1 ub1_1 kawvo_bank_unit
xu2_0 tankp tankn vss code2 vsb2 ua2_0 ub2_0 kawvo_bank_unit
xu2_1 tankp tankn vss code2 vsb2 ua2_1 ub2_1 kawvo_bank_unit
xu2_2 tankp tankn vss code2 vsb2 ua2_2 ub2_2 kawvo_bank_unit
xu2_3 tankp tankn vss code2 vsb2 ua2_3 ub2_3 kawvo_bank_unit
xu3_0 tankp tankn vss code3 vsb3 ua3_0 ub3_0 kawvo_bank_unit
xu3_1 tankp tankn vss code3 vsb3 ua3_1 ub3_1 kawvo_bank_unit
xu3_2 tankp tankn vss code3 vsb3 ua3_2 ub3_2 kawvo_bank_unit
xu3_3 tankp tankn vss code3 vsb3 ua3_3 ub3_3 kawvo_bank_unit
xu3_4 tankp tankn vss code3 vsb3 ua3_4 ub3_4 kawvo_bank_unit
xu3_5 tankp tankn vss code3 vsb3 ua3_5 ub3_5 kawvo_bank_unit
xu3_6 tankp tankn vss code3 vsb3 ua3_6 ub3_6 kawvo_bank_unit
xu3_7 tankp tankn vss code3 vsb3 ua3_7 ub3_7 kawvo_bank_unit
.ends kawvo_tank

* kawvo: the Kawvo VCO macro, hand-written. SKY130, 1.71-1.89 V, -40 to 85 C.
*
* The leaf blocks (kawvo_core with kawvo_tank, kawvo_bias, kawvo_buf, kawvo_div) and the
* estimated wire loads of the blocks still in schematic (architecture: 60 fF per tank net,
* 20 fF per buffer output, 15 fF on div4, 10 fF per code line). The coil is outside: it
* connects across tankp and tankn. Benches .include this file; it is never a listed cell.
* The wire loads are ideal capacitors: they stand for wiring, not for a device of the IP.
*
* Ports:
*  vdd vss      supply, 1.71-1.89 V
*  tankp tankn  the tank, to the off-core coil (20 nH differential)
*  vctrl        tuning control, 0.3-1.5 V (about 1 MOhm to vss inside)
*  iref         10 uA into the macro from the system's reference (off in power-down)
*  pd           power-down, active high
*  code0..3     band code, binary, code3 the MSB; a 1 switches capacitance in
*  outp outn    rail-to-rail buffer outputs (outp drives the divider)
*  div4         outp divided by four, to the band search

.subckt kawvo vdd vss tankp tankn vctrl iref pd code0 code1 code2 code3 outp outn div4
xbias vdd vss iref pd vddh vtail vbp vctrl vvar vsd1 vsd2 vsd3 vmid kawvo_bias
xcore vdd vss tankp tankn vtail vbp vddh vvar vsd1 vsd2 vsd3 vmid pd code0 code1 code2 code3 kawvo_core
xbuf vdd vss tankp tankn pd outp outn kawvo_buf
xdiv vdd vss outp outn pd div4 kawvo_div
* Estimated wire loads (schematic only; a drawn block loses its own)
cwtp tankp vss 60f
cwtn tankn vss 60f
cwop outp vss 20f
cwon outn vss 20f
cwd4 div4 vss 15f
cwc0 code0 vss 10f
cwc1 code1 vss 10f
cwc2 code2 vss 10f
cwc3 code3 vss 10f
.ends kawvo

* ----------------------------------------------------------------------------
* kawvo.spice: the Kawvo VCO macro, its blocks and their wiring
* ----------------------------------------------------------------------------
.subckt kawvo vdd vss tankp tankn vctrl iref pd code0 code1 code2 code3 outp outn div4
xbias vdd vss iref pd vddh vtail vbp vctrl vvar vsd1 vsd2 vsd3 vmid kawvo_bias
xcore vdd vss tankp tankn vtail vbp vddh vvar vsd1 vsd2 vsd3 vmid pd code0 code1 code2 code3 kawvo_core
xbuf vdd vss tankp tankn pd outp outn kawvo_buf
xdiv vdd vss outp outn pd div4 kawvo_div
* Estimated wire loads of the code pins from the logic (ideal capacitors: wiring, not
* devices of the IP); the drawn blocks' wiring is in their extractions.
cwc0 code0 vss 10f
cwc1 code1 vss 10f
cwc2 code2 vss 10f
cwc3 code3 vss 10f
.ends kawvo

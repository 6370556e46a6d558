Kawvo buffer bench: each output into the divider and 100 fF, tank drive at its lowest amplitude
* ----------------------------------------------------------------------------
* buf.sp: the drawn buffer, driven like the tank, into the divider
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* kawvo_buf from signoff (extracted); kawvo_div from buf.toml's [spice] include
.param vdd=1.8 fin=400e6 amp=0.45 vcm=0.55
vdd vdd 0 {vdd}
vpd pd 0 0

* tank drive: 0.9 V peak differential, under the lowest running amplitude (0.94 V, ss_hot
* code 15, wake bench), about 290 Ohm a side (the loaded tank) in res_high_po
vsp srcp 0 sin({vcm} {amp} {fin})
vsn srcn 0 sin({vcm} {-amp} {fin})
xrsp srcp tankp 0 sky130_fd_pr__res_high_po w=5.73 l=3.9
xrsn srcn tankn 0 sky130_fd_pr__res_high_po w=5.73 l=3.9

* the buffer into the divider (outn into its dummy), each output with 100 fF beyond
xbuf vdd 0 tankp tankn pd outp outn kawvo_buf
xdiv vdd 0 outp outn pd div4 kawvo_div
clp outp 0 100f
cln outn 0 100f
cld div4 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(tankp) v(tankn)
tran 5p 300n
meas tran tank_pp_v pp v(tankp) from=150n to=300n
set wr_singlescale
set wr_vecnames
wrdata buf.dat v(outp) v(outn)
.endc
.end

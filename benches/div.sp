Kawvo divider bench: divide ratio at the highest buffer output frequency, 480 MHz
* ----------------------------------------------------------------------------
* div.sp: the drawn divider clocked by the buffer at 480 MHz
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* kawvo_div from signoff (extracted); kawvo_buf from div.toml's [spice] include
.param vdd=1.8 fin=480e6 amp=0.45 vcm=0.55
vdd vdd 0 {vdd}
vpd pd 0 0

* tank-like drive above the top of the band (about 470 MHz at ff_hot, code 0), at the
* lowest running amplitude, 0.9 V peak differential, about 290 Ohm a side in res_high_po
vsp srcp 0 sin({vcm} {amp} {fin})
vsn srcn 0 sin({vcm} {-amp} {fin})
xrsp srcp tankp 0 sky130_fd_pr__res_high_po w=5.73 l=3.9
xrsn srcn tankn 0 sky130_fd_pr__res_high_po w=5.73 l=3.9

* the buffer's real edges on clk and clkd, each with 100 fF beyond the divider
xbuf vdd 0 tankp tankn pd clk clkd kawvo_buf
xdiv vdd 0 clk clkd pd div4 kawvo_div
clc clk 0 100f
clcd clkd 0 100f
cld div4 0 5f

.control
set num_threads=1
save v(clk) v(clkd) v(div4)
tran 5p 400n
set wr_singlescale
set wr_vecnames
wrdata div.dat v(clk) v(div4)
.endc
.end

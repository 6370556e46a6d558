* ----------------------------------------------------------------------------
* fixture.spice: the bench around the Kawvo macro
* ----------------------------------------------------------------------------
* outside the IP; the deck adds the coil and vdd, vref_sup, pd_drv, vctrl_drv, c0_drv..c3_drv
* the macro
xdut vdd 0 tankp tankn vctrl iref pd code0 code1 code2 code3 outp outn div4 kawvo
* loads: buffer outputs 100 fF beyond the divider or its dummy; div4 5 fF, the search's input
cldp outp 0 100f
cldn outn 0 100f
cldd div4 0 5f
* drivers: 1 kOhm from each source; with the macro's gate loads, edges of 0.1-1 ns
rdpd pd_drv pd 1k
rdvc vctrl_drv vctrl 1k
rdc0 c0_drv code0 1k
rdc1 c1_drv code1 1k
rdc2 c2_drv code2 1k
rdc3 c3_drv code3 1k
* the system's reference, off in PD (R1): a pfet_01v8 mirror on vref_sup fed 10 uA (an
* ideal bandgap here), out through a pfet_01v8 switch on pd; viref reads the iref pin
iref_bg xrefd 0 10u
xrefd xrefd xrefd vref_sup vref_sup sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefo xrefo xrefd vref_sup vref_sup sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefs irefm pd xrefo vref_sup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
viref irefm iref 0

* fixture.spice: the bench around the Kawvo macro, shared by the transistor benches.
* Outside the IP: the loads, the system's reference and the drivers (each deck adds the
* coil, benches/coil.spice, across tankp and tankn).
* The deck that includes it defines the supply sources vdd and vref_sup, and the driven
* nodes pd_drv, vctrl_drv, c0_drv..c3_drv (sources; each reaches the macro through a
* resistance, with real edges).
*
* The macro
xdut vdd 0 tankp tankn vctrl iref pd code0 code1 code2 code3 outp outn div4 kawvo
* Loads: each buffer output drives the divider (outp) or its dummy input (outn), inside
* the macro, plus 100 fF here; div4 drives the band search's input, about 5 fF.
cldp outp 0 100f
cldn outn 0 100f
cldd div4 0 5f
* Drivers: 1 kOhm from each source; with the macro's gate loads, edges of 0.1-1 ns.
rdpd pd_drv pd 1k
rdvc vctrl_drv vctrl 1k
rdc0 c0_drv code0 1k
rdc1 c1_drv code1 1k
rdc2 c2_drv code2 1k
rdc3 c3_drv code3 1k
* The system's reference, off in power-down (review R1): a pfet_01v8 mirror on its own
* supply vref_sup, fed 10 uA by the system's bandgap (an ideal source here), its output
* through a pfet_01v8 switch that pd turns off. viref measures the iref pin's current.
iref_bg xrefd 0 10u
xrefd xrefd xrefd vref_sup vref_sup sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefo xrefo xrefd vref_sup vref_sup sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefs irefm pd xrefo vref_sup sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
viref irefm iref 0

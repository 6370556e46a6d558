* ----------------------------------------------------------------------------
* kawvo_cal.inc: the band search logic in ngspice, via d_cosim
* ----------------------------------------------------------------------------
* Icarus (ivlng) runs rtl/kawvo_cal.sv behind rtl/kawvo_cal_cosim.sv; build with make cosim
* the .model line, written by make cosim; relative to this file, so any deck path works
.include ../../build/cosim/kawvo_cal_vvp.inc

.subckt kawvo_cal_dc vdd vss clk_ref rst_n pd cal_start div_clk win0 win1
+ code0 code1 code2 code3 busy done error
+ vhi=1.8 rdrv=1k cin=2f
* vhi: pass {vdd}; the bridges are ground-referenced, so the outputs follow vhi, not vdd
* rdrv: a small standard cell's 1 kOhm; cin: a sky130_fd_sc_hd input, 2 fF
* inputs at vhi/2 with no unknown band: an X would give Icarus two edges for one
.model kawvo_cal_adc adc_bridge in_low={vhi/2} in_high={vhi/2}
+ rise_delay=10p fall_delay=10p
* outputs: 100 ps edges (the XSPICE default is 1 ns)
.model kawvo_cal_dac dac_bridge out_low=0 out_high={vhi} out_undef={vhi/2}
+ input_load=1f t_rise=100p t_fall=100p
* inputs, MSB first: din[6:0] = {clk_ref, rst_n, pd, cal_start, div_clk, win1, win0}
ain [clk_ref rst_n pd cal_start div_clk win1 win0]
+ [d_clk d_rst d_pd d_cs d_div d_w1 d_w0] kawvo_cal_adc
acal [d_clk d_rst d_pd d_cs d_div d_w1 d_w0]
+ [d_c3 d_c2 d_c1 d_c0 d_busy d_done d_err] kawvo_cal_vvp
* outputs, MSB first: dout[6:0] = {code3, code2, code1, code0, busy, done, error}
aout [d_c3 d_c2 d_c1 d_c0 d_busy d_done d_err]
+ [o_c3 o_c2 o_c1 o_c0 o_busy o_done o_err] kawvo_cal_dac
rc3 o_c3 code3 {rdrv}
rc2 o_c2 code2 {rdrv}
rc1 o_c1 code1 {rdrv}
rc0 o_c0 code0 {rdrv}
rbu o_busy busy {rdrv}
rdo o_done done {rdrv}
rer o_err error {rdrv}
* input pin loads, half to each rail
cclk0 clk_ref vss {cin/2}
cclk1 clk_ref vdd {cin/2}
crst0 rst_n vss {cin/2}
crst1 rst_n vdd {cin/2}
cpd0 pd vss {cin/2}
cpd1 pd vdd {cin/2}
ccs0 cal_start vss {cin/2}
ccs1 cal_start vdd {cin/2}
cdiv0 div_clk vss {cin/2}
cdiv1 div_clk vdd {cin/2}
cw00 win0 vss {cin/2}
cw01 win0 vdd {cin/2}
cw10 win1 vss {cin/2}
cw11 win1 vdd {cin/2}
.ends kawvo_cal_dc

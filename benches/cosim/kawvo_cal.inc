* kawvo_cal_dc: the band search logic (rtl/kawvo_cal.sv, through the wrapper
* rtl/kawvo_cal_cosim.sv) in ngspice 45 with the d_cosim code model and
* Icarus Verilog (ivlng).
*
* Build first: `make cosim` compiles build/cosim/kawvo_cal.vvp and writes
* build/cosim/kawvo_cal_vvp.inc, the .model line with the .vvp's absolute
* path. This file includes it by a path relative to itself (ngspice resolves
* a nested .include from the including file's folder), so a deck may include
* this file by any path: relative to the deck, or absolute (a command bench
* in its own run folder writes $ROOT/benches/cosim/kawvo_cal.inc).
*
* Ports (analog):
*   vdd vss            supply of the logic; pin loads split between them
*   clk_ref rst_n pd cal_start div_clk win0 win1      inputs
*   code0 code1 code2 code3 busy done error           outputs
* Parameters:
*   vhi   logic high level of the outputs and twice the input threshold;
*         pass the corner's supply: vhi={vdd}. The XSPICE bridges are
*         ground-referenced, so the outputs follow vhi, not the vdd node.
*   rdrv  output source resistance, a small standard-cell driver (1 kOhm).
*   cin   input pin capacitance (2 fF, a sky130_fd_sc_hd input).
* Bridges: inputs switch at vhi/2 with no unknown band (in_low = in_high),
* since an X between 0 and 1 would give Icarus two rising edges for one
* clock edge; input delay 10 ps. Outputs rise and fall in 100 ps (XSPICE
* defaults are 1 ns for both bridges and d_cosim: all are set here and in
* kawvo_cal_vvp.inc).
* Vector order is MSB first; see rtl/kawvo_cal_cosim.sv.
.include ../../build/cosim/kawvo_cal_vvp.inc

.subckt kawvo_cal_dc vdd vss clk_ref rst_n pd cal_start div_clk win0 win1
+ code0 code1 code2 code3 busy done error
+ vhi=1.8 rdrv=1k cin=2f
.model kawvo_cal_adc adc_bridge in_low={vhi/2} in_high={vhi/2}
+ rise_delay=10p fall_delay=10p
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

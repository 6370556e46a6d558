Kawvo pd bench: current into every pin in power-down, band search logic included
* ----------------------------------------------------------------------------
* pd.sp: the macro's and the search logic's pin currents in power-down
* ----------------------------------------------------------------------------
* Row: pd_current (at 85 C). The logic is kit-cell transistors (make logic-cells).
.include spice/kawvo.spice
.include benches/coil.spice
.include benches/fixture.spice
.include build/logic/kawvo_cal_cells.spice
xcoil tankp tankn coil
.param vdd=1.8
* the macro's supplies and pins
vdd vdd 0 {vdd}
vrs vref_sup 0 {vdd}
vpd pd_drv 0 {vdd}
vvc vctrl_drv 0 1.5
* the fixture's code drivers tied to their own pins (no current): the logic drives them
rc0 c0_drv code0 1g
rc1 c1_drv code1 1g
rc2 c2_drv code2 1g
rc3 c3_drv code3 1g
* the search logic on its own supply; div_clk from the macro's div4 pin
vddl vddl 0 {vdd}
xcal vddl 0 clk_ref rst_n pd cal_start div4 win0 win1 lc0 lc1 lc2 lc3 busy done error
+ kawvo_cal_cells
rl0 lc0 code0 1
rl1 lc1 code1 1
rl2 lc2 code2 1
rl3 lc3 code3 1
* status outputs: a small load each
cbu busy 0 5f
cdo done 0 5f
cer error 0 5f
* clk_ref runs: 10 MHz, 100 ps edges, through 1 kOhm; first rise at 50 ns
vclk clk_s 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
rclk clk_s clk_ref 1k
* rst_n: a 20 ns reset pulse at 1 ns in the first run; held high in the second
vrst rst_s 0 pulse({vdd} 0 1n 100p 100p 20n 10u)
rrst rst_s rst_n 1k
* cal_start and win low
vcs cs_s 0 0
rcs cs_s cal_start 1k
vw0 w0_s 0 0
rw0 w0_s win0 1k
vw1 w1_s 0 0
rw1 w1_s win1 1k
* Storing nodes (each dfrtp_1's slave node a_1283_21#; 0 stores Q = 1) at the
* operating point: code_q, busy_q and the reset synchroniser. First run: qic = vdd,
* every one 0 (a reset's state, so the code pins do not move); second run: qic = 0,
* code_q 1111 (the code left by an earlier search) and the synchroniser released.
.param qic={vdd}
.ic v(xcal.xcode_q_0_reg.a_1283_21#)={qic} v(xcal.xcode_q_1_reg.a_1283_21#)={qic}
.ic v(xcal.xcode_q_2_reg.a_1283_21#)={qic} v(xcal.xcode_q_3_reg.a_1283_21#)={qic}
.ic v(xcal.xrst_s1_reg.a_1283_21#)={qic} v(xcal.xrst_i_n_reg.a_1283_21#)={qic}
.ic v(xcal.xbusy_q_reg.a_1283_21#)={vdd}
.control
set num_threads=1
save i(vdd) i(viref) i(vvc) i(vpd) i(vddl) i(vclk) i(vrst) i(vcs) i(vw0) i(vw1)
+ v(code0) v(code1) v(code2) v(code3) v(vdd)
* Averages over 800 ns to 1.2 us: four whole clk_ref periods, after the macro settles
* (a transient: a failed operating point would silently become one).
* code 0000
tran 1n 1.2u
foreach s vdd viref vvc vpd vddl vclk vrst vcs vw0 vw1
meas tran a0_$s avg i($s) from=800n to=1.2u
end
let half = v(vdd)[0]/2
meas tran k0_c0 find v(code0) at=1.2u
meas tran k0_c1 find v(code1) at=1.2u
meas tran k0_c2 find v(code2) at=1.2u
meas tran k0_c3 find v(code3) at=1.2u
let n0_high = (k0_c0 gt half) + (k0_c1 gt half) + (k0_c2 gt half) + (k0_c3 gt half)
* shares in uA: the macro, the logic (supply and its own inputs), pd (both)
let macro_c0_ua = (abs(a0_vdd) + abs(a0_viref) + abs(a0_vvc))*1e6
let lsup_c0_ua = abs(a0_vddl)*1e6
let lin_c0_ua = (abs(a0_vclk) + abs(a0_vrst) + abs(a0_vcs) + abs(a0_vw0) + abs(a0_vw1))*1e6
let logic_c0_ua = lsup_c0_ua + lin_c0_ua
let pd_c0_ua = abs(a0_vpd)*1e6
let idd_c0_ua = macro_c0_ua + logic_c0_ua + pd_c0_ua
set s_macro_c0 = "$&macro_c0_ua"
set s_lsup_c0 = "$&lsup_c0_ua"
set s_lin_c0 = "$&lin_c0_ua"
set s_logic_c0 = "$&logic_c0_ua"
set s_pd_c0 = "$&pd_c0_ua"
set s_idd_c0 = "$&idd_c0_ua"
set s_n0_high = "$&n0_high"
* code 1111: the flip-flops as set above, no reset pulse
let vsup = v(vdd)[0]
alterparam qic=0
reset
alter @vrst[pulse] = [ $&vsup $&vsup 1n 100p 100p 20n 10u ]
tran 1n 1.2u
foreach s vdd viref vvc vpd vddl vclk vrst vcs vw0 vw1
meas tran a15_$s avg i($s) from=800n to=1.2u
end
let half = v(vdd)[0]/2
meas tran k15_c0 find v(code0) at=1.2u
meas tran k15_c1 find v(code1) at=1.2u
meas tran k15_c2 find v(code2) at=1.2u
meas tran k15_c3 find v(code3) at=1.2u
let n15_high = (k15_c0 gt half) + (k15_c1 gt half) + (k15_c2 gt half) + (k15_c3 gt half)
let macro_c15_ua = (abs(a15_vdd) + abs(a15_viref) + abs(a15_vvc))*1e6
let lsup_c15_ua = abs(a15_vddl)*1e6
let lin_c15_ua = (abs(a15_vclk) + abs(a15_vrst) + abs(a15_vcs) + abs(a15_vw0) + abs(a15_vw1))*1e6
let logic_c15_ua = lsup_c15_ua + lin_c15_ua
let pd_c15_ua = abs(a15_vpd)*1e6
let idd_c15_ua = macro_c15_ua + logic_c15_ua + pd_c15_ua
* code 0000's figures, kept across the second run
let macro_c0_ua = $s_macro_c0
let lsup_c0_ua = $s_lsup_c0
let lin_c0_ua = $s_lin_c0
let logic_c0_ua = $s_logic_c0
let pd_c0_ua = $s_pd_c0
let idd_c0_ua = $s_idd_c0
let n0_high = $s_n0_high
print macro_c0_ua lsup_c0_ua lin_c0_ua logic_c0_ua pd_c0_ua idd_c0_ua n0_high
print macro_c15_ua lsup_c15_ua lin_c15_ua logic_c15_ua pd_c15_ua idd_c15_ua n15_high
* the figures, the worse code, only if the code pins read 0000 and 1111
let codes_ok = (n0_high eq 0) and (n15_high eq 4)
if codes_ok
  let macro_ua = max(macro_c0_ua, macro_c15_ua)
  let logic_ua = max(logic_c0_ua, logic_c15_ua)
  let idd_ua = max(idd_c0_ua, idd_c15_ua)
  print macro_ua logic_ua idd_ua
else
  echo "pd: code pins did not read 0000 then 1111 (high pins: $&n0_high, $&n15_high); no figure"
end
.endc
.end

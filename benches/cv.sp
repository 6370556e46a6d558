Kawvo cv bench: small-signal C-V of one varactor side and of each slice alone
* ----------------------------------------------------------------------------
* cv.sp: C-V of one varactor side and of each slice
* ----------------------------------------------------------------------------
* review R2, no row; kawvo_bias from signoff, kawvo_var_side from spice/tank.spice
.include spice/tank.spice
.param vdd=1.8
vdd vdd 0 {vdd}
* vddh 15 mV under vdd: the header's drop at 1.5 mA
vvh vddh 0 {vdd-0.015}
vpd pdin 0 0
vvc vctrl 0 0.9
* the reference: 10 uA into the iref pin (an ideal source: this bench characterises the tank)
iref_b vddh irefn 10u
xb vdd 0 irefn pdin vddh vtail vbp vctrl vvar vsd1 vsd2 vsd3 vmid kawvo_bias
* tank node at its 0.75 V common mode, 1 V AC
vt tank 0 dc 0.75 ac 1
xs tank gv vvar t1 t2 t3 vdd 0 kawvo_var_side
* tap selectors: 0 Ohm to the bias tap, or to vdd
r1a t1 vsd1 1m
r2a t2 vsd2 1m
r3a t3 vsd3 1m
r1b t1 vdd 1e12
r2b t2 vdd 1e12
r3b t3 vdd 1e12
.control
set num_threads=1
let w = 2*pi*400e6
* sel 0: three slices on their taps; 1-3: that slice alone, the others' taps at vdd
foreach sel 0 1 2 3
 alter r1a = 1m
 alter r2a = 1m
 alter r3a = 1m
 alter r1b = 1e12
 alter r2b = 1e12
 alter r3b = 1e12
 if $sel = 1
  alter r2a = 1e12
  alter r3a = 1e12
  alter r2b = 1m
  alter r3b = 1m
 end
 if $sel = 2
  alter r1a = 1e12
  alter r3a = 1e12
  alter r1b = 1m
  alter r3b = 1m
 end
 if $sel = 3
  alter r1a = 1e12
  alter r2a = 1e12
  alter r1b = 1m
  alter r2b = 1m
 end
 foreach mv 0300 0450 0600 0750 0900 1050 1200 1350 1500
  let vcv = $mv/1000
  alter vvc dc = $&vcv
  ac lin 1 400e6 400e6
  let cpf = imag(-i(vt))/const.w*1e12
  set cv = $&cpf
  if $sel = 0
   echo "c_all_v{$mv}_pf = $cv"
  else
   echo "c_s{$sel}_v{$mv}_pf = $cv"
  end
  destroy
 end
end
.endc
.end

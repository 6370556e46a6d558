* Reader case: an RC low-pass (1 kOhm, 1 pF, pole at 159.15 MHz), written by
* ngspice 45 with wrdata. ac_rc.dat holds the .ac result: a real vector m
* (one column) and the complex v(out) (two columns, real then imaginary).
* tran_rc.dat holds a transient. Run: ngspice -b ac_rc.cir (in this folder).
v1 in 0 dc 0 ac 1 pulse(0 1 1n 100p 100p 2n 5n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 1 1e6 1e9
let m = mag(v(out))
wrdata ac_rc.dat m v(out)
tran 0.5n 4n
wrdata tran_rc.dat v(in) v(out)
.endc
.end

nulling resistor measures on a linear stand-in
* expect tau_ns 4 0.001
* expect cc_pf 1 0.001
* expect gbw_mhz 7.955 0.005
* expect gm2_us 500 0.05
* expect rz_gm2 2 0.001
* expect rz_gm1 0.44 0.001
* expect gm2_over_gm1 10 0.01
.param vdd=1.8 chop=0

* Rz of 4 kOhm and Cc of 1 pF give a 4 ns branch and 7.96 MHz of GBW
.subckt miller_branch stage1 cz out
Rz stage1 cz 4k
Cc cz out 1p
.ends

.include rz_standin.inc
.include ../../benches/rz_fixture.inc
.include ../../benches/rz.inc
.end

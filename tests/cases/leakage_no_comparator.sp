leakage measure without the comparator, which must fail
* expect-fail leak_inn_pa
.param vdd=1.8
.param chop=0

.subckt s_rst1 VDD VSS A B ON
Rleak A VSS 100g
.ends s_rst1

.subckt oleslope_core VDD VSS INP INN OUT IBCMP CHOP
Rbias IBCMP VSS 1meg
.ends oleslope_core

Vdd vdd 0 {vdd}
.include ../../benches/leakage.inc
.end

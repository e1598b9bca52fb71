leakage measure with 100 GOhm from INN to VSS and nothing else on INN
* expect leak_rst1_pa -10 0.01
* expect leak_inn_pa -10 0.01
* expect leak_core_pa 0 0.01
* expect leak_comparator_pa 0 0.01
.param vdd=1.8
.param chop=0

.subckt s_rst1 VDD VSS A B ON
Rleak A VSS 100g
.ends s_rst1

.subckt oleslope_core VDD VSS INP INN OUT IBCMP CHOP
Rbias IBCMP VSS 1meg
.ends oleslope_core

.subckt oleslope_comparator VDD VSS INP INN CLK IBIAS CZ STB OUT
Rout OUT VSS 1meg
.ends oleslope_comparator

Vdd vdd 0 {vdd}
.include ../../benches/leakage.inc
.end

leakage measure with shares of both signs on INN, CHOP low
* expect leak_rst1_pa -10 0.01
* expect leak_core_pa 4 0.01
* expect leak_comparator_pa 2 0.01
* expect leak_inn_pa -4 0.01
.param vdd=1.8
.param chop=0

.subckt s_rst1 VDD VSS A B ON
Rleak A VSS 100g
.ends s_rst1

.include leakage_standins.inc
Vdd vdd 0 {vdd}
.include ../../benches/leakage.inc
.end

comparator drift measure on a stand-in without latch inputs
* expect-fail drift_mv

.subckt oleslope_comparator VDD VSS INP INN CLK IBIAS CZ STB OUT
Rbias IBIAS VSS 250k
Rout OUT VSS 1meg
.ends oleslope_comparator

.include core_standin.inc
.param hold_mv=300
.csparam hold_mv={hold_mv}
.include ../../benches/comparator_fixture.inc
.include ../../benches/comparator_drift.inc
.end

comparator threshold search on a stand-in whose output never rises
* expect-fail offset_mv

.subckt oleslope_comparator VDD VSS INP INN CLK IBIAS CZ STB OUT
Rbias IBIAS VSS 250k
Rout OUT VSS 1k
.ends oleslope_comparator

.include core_standin.inc
.include ../../benches/comparator_fixture.inc
.include ../../benches/comparator_zero.inc
.end

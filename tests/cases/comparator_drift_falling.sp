comparator drift measure on a stand-in whose latch inputs fall
* expect drift_mv 0.02001 0.001

* Stand-in whose latch inputs take 400 times the input and saturate at 0.6 V. Their
* difference falls 15.42 V/s, so 8 mV over the 518.8 us between the two reads,
* which is 0.02 mV at the input.
.subckt oleslope_comparator VDD VSS INP INN CLK IBIAS CZ STB OUT
Rbias IBIAS VSS 250k
Rout OUT VSS 1meg
Blp LP VSS V = 1 + 0.3*tanh(400*(v(INP) - v(INN))/0.6) - 7.71*time
Bln LN VSS V = 1 - 0.3*tanh(400*(v(INP) - v(INN))/0.6) + 7.71*time
.ends oleslope_comparator

.include core_standin.inc
.param hold_mv=300
.csparam hold_mv={hold_mv}
.include ../../benches/comparator_fixture.inc
.include ../../benches/comparator_drift.inc
.end

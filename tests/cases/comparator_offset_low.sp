comparator threshold search on a stand-in with a -1.2 mV offset
* expect offset_mv -1.2 0.02

* stand-in that switches OUT within a few uV of its threshold
.subckt oleslope_comparator VDD VSS INP INN CLK IBIAS CZ STB OUT
Rbias IBIAS VSS 250k
Bdecide OUT VSS V = v(VDD)/2*(1 + tanh((v(INP) - v(INN) - (-1.2m))/1u))
.ends oleslope_comparator

.include core_standin.inc
.include ../../benches/comparator_fixture.inc
.include ../../sweeps/comparator_offset.inc
.end

comparator threshold search on a stand-in that zeroes a -2 mV offset to -0.6 mV
* expect offset_mv -0.6 0.01

* Stand-in whose raw offset of -2 mV is stored while CZ is high, leaving -0.6 mV.
* It drives OUT only while STB is high, so a bench that never zeroes or never
* strobes finds no threshold.
.subckt oleslope_comparator VDD VSS INP INN CLK IBIAS CZ STB OUT
Rbias IBIAS VSS 250k
Braw raw VSS V = v(INP) - v(INN) - (-2m)
Szero raw stored CZ VSS zero_switch
.model zero_switch sw vt=0.9 vh=0.1 ron=1k roff=1e15
Cstored stored VSS 100f
Bdecide OUT VSS V = v(STB)/2*(1 + tanh((v(raw) - v(stored) - (-0.6m))/1u))
.ends oleslope_comparator

.include core_standin.inc
.include ../../benches/comparator_fixture.inc
.include ../../benches/comparator_zero.inc
.end

* stand-ins for the devices on INN that the leakage measure tests share

* core: 4 pA into INN with CHOP low, 6 pA out of it with CHOP high
.subckt oleslope_core VDD VSS INP INN OUT IBCMP CHOP
Bleak VDD INN I = v(CHOP) > 0.9 ? -6p : 4p
Rbias IBCMP VSS 1meg
.ends oleslope_core

* comparator: 400 GOhm from INN to VDD, 2 pA into INN at 1.0 V
.subckt oleslope_comparator VDD VSS INP INN CLK IBIAS CZ STB OUT
Rleak INN VDD 400g
Rout OUT VSS 1meg
.ends oleslope_comparator

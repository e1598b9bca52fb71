* oleslope integrator core
.subckt oleslope_core VDD VSS INP INN OUT IBCMP

* reference and OTA
XBIAS VDD VSS IBCMP NBIAS oleslope_bias
XOTA VDD VSS INP INN OUT NBIAS oleslope_ota

* wire loads
Cw_ibcmp IBCMP VSS 20f
Cw_inp INP VSS 20f
.ends oleslope_core

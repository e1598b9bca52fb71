* oleslope integrator core
.subckt oleslope_core VDD VSS INP INN OUT IBCMP

* reference and OTA
XBIAS VDD VSS IBCMP NBIAS oleslope_bias
XOTA VDD VSS INP INN OUT NBIAS oleslope_ota
.ends oleslope_core

* oleslope integrator core
.subckt oleslope_core VDD VSS INP INN OUT IBCMP CHOP

* reference and OTA
XBIAS VDD VSS IBCMP NBIAS oleslope_bias
XOTA VDD VSS INP INN OUT NBIAS CHOP oleslope_ota
.ends oleslope_core

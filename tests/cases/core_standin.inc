* core stand-in for the comparator cases
* The bias current comes from outside the comparator's supply ammeter, as the core's does.
.subckt oleslope_core VDD VSS INP INN OUT IBCMP CHOP
Ibias VDD IBCMP 4u
Rout OUT VSS 1meg
.ends oleslope_core

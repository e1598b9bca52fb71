* The cells of bench amp
* demo_core, extracted by Magic
.subckt demo_core VDD VSS INP INN OUT
X0 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends demo_core
* demo_comparator
.subckt demo_comparator VDD VSS INP INN OUT
XM1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends demo_comparator

oleslope OTA nulling resistor window
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

Vdd vdd 0 {vdd}

* core as a follower on VCM, loaded by the comparator's bias input
Vvcm vcm_source 0 1.0
Rvcm vcm_source inp 1k
Xcore vdd 0 inp out out ib oleslope_core
Xib ib ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

.include rz.inc
.end

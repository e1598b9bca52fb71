* oleslope reference start-up
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

.param ramp_s=1e-4

* supply ramp from zero
VDD VDD 0 pwl(0 0 {ramp_s} {vdd})

* core as a follower on VCM
VCM CM 0 1.0
RCM CM INP 1k
XCORE VDD 0 INP OUT OUT IB oleslope_core

* comparator bias input
VIB IB IBD 0
XIBD IBD IBD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

.include startup.inc
.end

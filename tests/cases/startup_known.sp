start-up measures on known currents
* expect iref_ua 4 0.001
* expect release_pct 312.5 0.5
.param vdd=1.8 ramp_s=1e-6

* VIB carries 4 uA once the supply is up
VDD VDD 0 pwl(0 0 {ramp_s} {vdd})
VIB IB 0 0
Rbias VDD IB 450k

* the start-up device's nets, so that a level-1 copy draws 12.5 uA
.model level1 nmos level=1 kp=100u vto=0.5 lambda=0
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
msky130_fd_pr__nfet_01v8_lvt d g s b level1 w=1u l=1u
.ends
.subckt bias vdd
Vdrain vp 0 1.8
Vgate st 0 1.0
Vsource vn 0 0
.ends
.subckt core vdd
xbias vdd bias
.ends
XCORE VDD core
VOUT OUT 0 1.0

.include ../../benches/startup.inc
.end

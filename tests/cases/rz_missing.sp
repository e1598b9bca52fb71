nulling resistor measures with no resistor
* expect-fail rz_gm2

* level-1 stand-ins under the probed names
* M1 gives 50 uS at 0.5 V of overdrive, M6 gives 500 uS at ten times the width.
.model nlevel1 nmos level=1 kp=100u vto=0.5 lambda=0
.model plevel1 pmos level=1 kp=100u vto=-0.5 lambda=0
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
msky130_fd_pr__nfet_01v8_lvt d g s b nlevel1 w=1u l=1u
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b plevel1 w=10u l=1u
.ends
.subckt resistor r0 r1
rhead r0 rb 1k
rbody rb r1 3k
.ends
.subckt ota vdd
Vgate1 g1 0 1.0
xm1 vdd g1 0 0 sky130_fd_pr__nfet_01v8_lvt
Vgate6 g6 0 0.8
xm6 0 g6 vdd vdd sky130_fd_pr__pfet_01v8_lvt
Rcz cz 0 1meg
.ends
.subckt core vdd
xota vdd ota
.ends
Vdd vdd 0 1.8
Xcore vdd core

.include ../../benches/rz.inc
.end

* chopper stand-in with known charges into INN
* Each state leaks its own current into INN, a 1 fF path from CHOP moves
* 1.8 fC at each flip and back, and a 2 ns triangle after each flip of the
* fixture's CHOP adds a set charge. A gain of 1000 from INP less INN closes
* the integrator loop through OUT.
.subckt oleslope_core VDD VSS INP INN OUT IBCMP CHOP rise_fc=0 fall_fc=0 clamp=1e12
Bleak VSS INN I=3p + 2p*v(CHOP)/1.8
Ckick CHOP INN 1f
Iedge VSS INN pwl(0 0 {tflip+1n} 0 {tflip+2n} {rise_fc*1e-15/1n} {tflip+3n} 0
+ {tflip+tpair+1n} 0 {tflip+tpair+2n} {fall_fc*1e-15/1n} {tflip+tpair+3n} 0)
Bamp OUT VSS V=1.0 + 1000*(v(INP) - v(INN))
Rclamp CHOP VSS {clamp}
Rbias VDD IBCMP 100k
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
Rdiode d s 100k
.ends

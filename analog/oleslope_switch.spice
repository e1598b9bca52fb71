* oleslope transmission gate
.subckt oleslope_switch VDD VSS A B ON

* gate inverter
XMIN ONB ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMIP ONB ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26

* pass devices
* The PMOS is three times the NMOS width because at 1.62 V and -40 C the NMOS
* is nearly cut off above about 0.8 V, and the 1.0 to 1.5 V input leans on the PMOS alone.
XMN A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 as=0.87 ad=0.87 ps=6.58 pd=6.58
.ends oleslope_switch

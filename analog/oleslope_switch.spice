* oleslope transmission gate
.subckt oleslope_switch VDD VSS A B ON
XMI ONB ON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMIP ONB ON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMN A ON B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends oleslope_switch

* The cells of bench switch
* demo_switch
.subckt demo_switch VDD VSS A B ON
XMN A ON B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends demo_switch

* leakage difference between the two nodes of each storage pair
* A replica of the zeroing switch sits at the chosen node's voltage, and a tenth of its
* drain current is taken out of that node as well. leak_node 1 picks the P nodes, -1 the
* N nodes and 0 none.
.param leak_node=0
Evr_replica VR_REPLICA 0 xdut.vr 0 1

Bnode3 NODE3 0 V = {leak_node} >= 0 ? v(xdut.g3p) : v(xdut.g3n)
Vleak3 NODE3 DRAIN3 0
XRZ3 DRAIN3 CZ VR_REPLICA 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
F3P xdut.g3p 0 Vleak3 {0.1*max(leak_node, 0)}
F3N xdut.g3n 0 Vleak3 {0.1*max(-leak_node, 0)}

Bnode4 NODE4 0 V = {leak_node} >= 0 ? v(xdut.g4p) : v(xdut.g4n)
Vleak4 NODE4 DRAIN4 0
XRZ4 DRAIN4 CZ VR_REPLICA 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
F4P xdut.g4p 0 Vleak4 {0.1*max(leak_node, 0)}
F4N xdut.g4n 0 Vleak4 {0.1*max(-leak_node, 0)}

Bnode5 NODE5 0 V = {leak_node} >= 0 ? v(xdut.lp) : v(xdut.ln)
Vleak5 NODE5 DRAIN5 0
XRZ5 DRAIN5 CZ VR_REPLICA 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
F5P xdut.lp 0 Vleak5 {0.1*max(leak_node, 0)}
F5N xdut.ln 0 Vleak5 {0.1*max(-leak_node, 0)}

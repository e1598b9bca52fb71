* core as a follower on VCM, loaded by the comparator's bias input
VCM CM 0 1.0
RCM CM INP 1k
XCORE VDD 0 INP OUT OUT IB CHOP oleslope_core
VIB IB IBD 0
XIBD IBD IBD 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

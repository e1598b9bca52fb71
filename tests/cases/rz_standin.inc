* linear OTA stand-in under the probed names
* gm1 of 50 uS and gm2 of 500 uS, with the Miller branch defined by each case
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0
Rdiode d s 100k
.ends
.subckt oleslope_ota INP INN OUT
Vmid mid 0 1.0
Gfirst 0 stage1 INN INP 50u
Rfirst stage1 mid 10meg
Cfirst stage1 0 0.5p
Gsecond OUT mid stage1 mid 500u
Rsecond OUT mid 10meg
Cload OUT 0 1p
Xbranch stage1 cz OUT miller_branch
.ends
.subckt oleslope_core VDD VSS INP INN OUT IBCMP CHOP
xota INP INN OUT oleslope_ota
Rbias VDD IBCMP 100k
.ends

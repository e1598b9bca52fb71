* oleslope beta-multiplier reference
.subckt oleslope_bias VDD VSS IBCMP NBIAS

* PMOS mirror
* L of 8 um keeps the mirror's output conductance low for the line change.
* XMP1 to XMP3 are drawn in 8 um fingers, interdigitated with XMP4 in one
* row, and listed finger by finger because the models are binned by width.
* 4 um fingers fall in a bin with a higher output conductance.
XMP1A VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMP1B VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMP2A VC VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMP2B VC VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* NMOS pair, ratio 1 to 4
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2A ND VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2B ND VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2C ND VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2D ND VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* cascode on the 4x side
* The weak-inversion pair has a gds/Id near 0.1 /V, which alone gave a 3.5%
* line change. XMN1B stacks a second diode on VN to bias the cascode, so the
* supply change lands on XMP2 instead.
XMN1BA VC VC VN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN1BB VC VC VN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN1BC VC VC VN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN1BD VC VC VN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMC VP VC ND VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* source resistor sets Iref
* Nine segments of the 1.41 um poly, a width that the PDK generator draws, fit
* the height of the NMOS row. Each segment has its own heads, so l = 6.66 keeps
* the former 16.30 kOhm at tt within 0.1%.
XRS1 RS RS1 VSS sky130_fd_pr__res_high_po_1p41 l=6.66
XRS2 RS1 RS2 VSS sky130_fd_pr__res_high_po_1p41 l=6.66
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po_1p41 l=6.66
XRS4 RS3 RS4 VSS sky130_fd_pr__res_high_po_1p41 l=6.66
XRS5 RS4 RS5 VSS sky130_fd_pr__res_high_po_1p41 l=6.66
XRS6 RS5 RS6 VSS sky130_fd_pr__res_high_po_1p41 l=6.66
XRS7 RS6 RS7 VSS sky130_fd_pr__res_high_po_1p41 l=6.66
XRS8 RS7 RS8 VSS sky130_fd_pr__res_high_po_1p41 l=6.66
XRS9 RS8 VSS VSS sky130_fd_pr__res_high_po_1p41 l=6.66

* start-up
* The pull-up is a stack of long standard-threshold PMOS, which keeps its
* DC current near 0.2 uA at every corner. Single devices of L 20 um fail the
* ss model's parameter check. MS3 returns to VN, so once VN is up its gate sits below
* its source and it releases completely.
XMS1A SA VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS1B SB VSS SA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS1C ST VSS SB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMS2 ST VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS3 VP ST VN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* comparator bias output
XMP3A IBCMP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMP3B IBCMP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58

* OTA sink reference, quarter of Iref
XMP4 NBIAS VP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMN3 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends oleslope_bias

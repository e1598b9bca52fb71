* oleslope two-stage Miller OTA
.subckt oleslope_ota VDD VSS INP INN OUT NBIAS

* input pair
* 40 um2 a side, near weak inversion, keeps about 100 fF on INN at the
* cost of a larger offset than a wider pair would give.
XM1 D1 INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
XM2 D2 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* mirror load
* W/L of 4 matches the second stage's current density, so D2 sits where
* the load stays saturated at ff_hot. L is held at 4 um to keep the mirror
* pole above 2 GBW.
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM4 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58

* tail sink, 4x NBIAS
XM5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* second stage, about 25 uA
XM6 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 as=23.2 ad=23.2 ps=160.58 pd=160.58
XM7 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* Miller compensation
* Rz sits between 1/gm2 and 1/(2.2 gm1) at every corner.
XRZ D2 CZ VSS sky130_fd_pr__res_high_po w=1 l=19
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends oleslope_ota

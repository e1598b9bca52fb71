* oleslope two-stage Miller OTA
.subckt oleslope_ota VDD VSS INP INN OUT NBIAS CHOP

* chopper clock
* CHOPT passes CHOP through a gate of the inverter's size, so that CHOPT and
* CHOPB cross together. With CHOP itself on the switches, the inverter's delay
* left 0.006 fC a pair of flips at ss_cold.
XMCN CHOPB CHOP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMCP CHOPB CHOP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMTN CHOP VDD CHOPT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMTP CHOP VSS CHOPT VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* input chopper
* Small gates keep the channel charge at a flip small. The 0.5 um PMOS is the
* narrowest that settles the pair's gate to 1% of a 10 mV step within the
* quarter clock of 62.5 ns at ss_cold, 57 ns on the extracted core. At 0.42 um
* the rising gate took 64.5 ns.
XSAN INN CHOPB G1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSAP INN CHOPT G1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSBN INP CHOPB G2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSBP INP CHOPT G2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSCN INN CHOPT G2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSCP INN CHOPB G2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSDN INP CHOPT G1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSDP INP CHOPB G1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58

* leakage balance
* Four always-off PMOS fingers return the leakage of the NMOS junctions and
* the open S_rst1 from the n-well, which brings INN near 0 pA at ff_hot with no
* charge at a flip. Each has its drain on INN and its source on INP, so both
* inputs carry the same junctions, and its gate on VDD holds the channel 1 V
* beyond cut-off. A finger with both ends on one node is not used, because
* Magic extracts it with the whole node's junctions a second time.
XLEAKA INN VDD INP VDD sky130_fd_pr__pfet_01v8_lvt w=4.7 l=0.35 as=1.363 ad=1.363 ps=9.98 pd=9.98
XLEAKB INN VDD INP VDD sky130_fd_pr__pfet_01v8_lvt w=4.7 l=0.35 as=1.363 ad=1.363 ps=9.98 pd=9.98
XLEAKC INN VDD INP VDD sky130_fd_pr__pfet_01v8_lvt w=4.7 l=0.35 as=1.363 ad=1.363 ps=9.98 pd=9.98
XLEAKD INN VDD INP VDD sky130_fd_pr__pfet_01v8_lvt w=4.7 l=0.35 as=1.363 ad=1.363 ps=9.98 pd=9.98

* input pair
* 40 um2 a side, near weak inversion, keeps about 100 fF on INN at the
* cost of a larger offset than a wider pair would give. Each finger of the
* cross-quad is listed, because the PDK's models are binned by finger width.
XM1A D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM1B D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM1C D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM1D D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2A D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2B D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2C D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM2D D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* mirror load
* W/L of 4 matches the second stage's current density, so D2 sits at D1 and
* the load stays saturated at ff_hot. L is held at 4 um to keep the mirror
* pole above 2 GBW. Two 8 um fingers a side, interdigitated.
XM3A D1 DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM3B D1 DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM4A D2 DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM4B D2 DIODE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* output chopper
* The chopper picks which drain makes the mirror's diode and which drives
* STAGE1, so the pair's and the load's offsets both change sign. Each switch
* ends on a gate line and carries no DC current.
XOAN D1 CHOPB DIODE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOAP D1 CHOPT DIODE VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XOBN D2 CHOPB STAGE1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOBP D2 CHOPT STAGE1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XOCN D2 CHOPT DIODE VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOCP D2 CHOPB DIODE VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XODN D1 CHOPT STAGE1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XODP D1 CHOPB STAGE1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* tail sink, 4x NBIAS
XM5A TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM5B TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* second stage, about 30 uA
* XM7's eight 3.3 um fingers set gm2 at five times gm1 at ff_hot, so the phase
* margin there stays above 60 deg. Narrow fingers carry less current per um
* than the 1 um XMN3 reference suggests, which 2.5 um fingers left too low.
* XM6 has seven 16 um fingers to carry that current at the mirror load's
* density. With fewer, D2 drops below D1 and the input offset grows.
XM6A OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM6B OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM6C OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM6D OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM6E OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM6F OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM6G OUT STAGE1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XM7A OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=2 as=0.957 ad=0.957 ps=7.18 pd=7.18
XM7B OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=2 as=0.957 ad=0.957 ps=7.18 pd=7.18
XM7C OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=2 as=0.957 ad=0.957 ps=7.18 pd=7.18
XM7D OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=2 as=0.957 ad=0.957 ps=7.18 pd=7.18
XM7E OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=2 as=0.957 ad=0.957 ps=7.18 pd=7.18
XM7F OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=2 as=0.957 ad=0.957 ps=7.18 pd=7.18
XM7G OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=2 as=0.957 ad=0.957 ps=7.18 pd=7.18
XM7H OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=2 as=0.957 ad=0.957 ps=7.18 pd=7.18

* Miller compensation
* Rz sits between 1/gm2 and 1/(2.2 gm1) at every corner.
* One straight 0.69 um strip of 12.8 um gives 6.55 kOhm at tt and fits
* beside the Miller cap.
XRZ STAGE1 CZ VSS sky130_fd_pr__res_high_po_0p69 l=12.8
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends oleslope_ota

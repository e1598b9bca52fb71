* oleslope clocked comparator
.subckt oleslope_comparator VDD VSS INP INN CLK IBIAS CZ STB OUT

* bias input
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMB1 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB3 NB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* The tails run from a wide diode in weak inversion instead of the IBIAS diode, because
* the IBIAS diode's 0.3 V overdrive at ss_cold would push them into triode.
XMB4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* first stage tail, 3 x IBIAS
XMT1 T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT2 T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT3 T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT4 T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT5 T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT6 T1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* Standard-threshold input pair, because its threshold matches 1.6 times better than
* lvt for the same gate area on INN. At ss_cold T1 still sits near 0.2 V.
XM1 D1N INP T1 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM2 D1P INN T1 VSS sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* long loads, since pfet_01v8_lvt mismatch dominates
XML1 D1N D1N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=6 as=2.32 ad=2.32 ps=16.58 pd=16.58
XML2 D1P D1P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=6 as=2.32 ad=2.32 ps=16.58 pd=16.58

* second stage
XMT7 T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT8 T2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM3 D2P D1N T2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM4 D2N D1P T2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XML3 D2P D2P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XML4 D2N D2N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMX3 D2P D2N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMX4 D2N D2P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* clock inverter
XMCN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMCP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* latch, evaluates while CLKB is high
XMLT LT CLKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI1 X1 D2P LT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMI2 X2 D2N LT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMN1 Q1 Q2 X1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2 Q2 Q1 X2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP1 Q1 Q2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP2 Q2 Q1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* latch reset
XMR1 Q1 CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR2 Q2 CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR3 X1 CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR4 X2 CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Buffer both latch outputs alike. Driving the SR latch directly loads Q1 and Q2
* unequally with its held state, and that sets the decision ahead of 20 mV of input.
XMB5 S Q1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMB6 S Q1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMB7 R Q2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMB8 R Q2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* SR latch, S high sets OUT
XMS1 OUTB S VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS2 OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS3 H1 OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS4 OUTB S H1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS5 OUT R VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS6 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMS7 H2 OUTB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMS8 OUT R H2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wire to the sequencer
Cw_out OUT VSS 20f
.ends oleslope_comparator

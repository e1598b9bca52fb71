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

* Third and fourth stages, each behind its own storage capacitors. The residual
* offset is the latch's divided by the gain ahead of the last storage (about 400 at tt).
* Their cross-coupled loads are a quarter of the diode width, not half as in the
* second stage, because each stage adds its own recovery after the input swings
* 0.65 V, and three slow stages miss the next strobe at ss_cold.
XMT9 T3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT10 T3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT11 T3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* small pair, since its offset is stored and its gate loads the storage capacitor
XM5 D3N G3P T3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM6 D3P G3N T3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XML5 D3P D3P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XML6 D3N D3N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMX5 D3P D3N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMX6 D3N D3P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

XMT12 T4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT13 T4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMT14 T4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM7 D4N G4P T4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM8 D4P G4N T4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XML7 D4P D4P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XML8 D4N D4N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMX7 D4P D4N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMX8 D4N D4P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* zeroing reference, a replica of the stages' output level
XMV1 VR NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMV2 VR VR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Output offset storage, top plates on the floating side. The preamplifier driven
* hard sets each pair's nodes up to 0.6 V apart, and their switches' leakage then
* differs by about 1 pA per volt. Each pair is sized by the gain ahead of it.
* The first pair is 2.4 pF, because only about 22 of gain lies ahead of it and a
* 10% leakage difference between its nodes would move the zero by 0.043 mV on 0.8 pF.
XCA1 G3P D2P sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6
XCA2 G3N D2N sky130_fd_pr__cap_mim_m3_1 w=34.6 l=34.6
XCB1 G4P D3P sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
XCB2 G4N D3N sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
XCC1 LP D4P sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCC2 LN D4N sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* zeroing switches, the same nfet on every storage node
* No pfet touches a storage node. At ff_hot an off pfet_01v8_lvt passes about 1 nA
* once its node rises 0.25 V above VR, and the preamplifier's swing does that.
XMZ1 G3P CZ VR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMZ2 G3N CZ VR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMZ3 G4P CZ VR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMZ4 G4N CZ VR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMZ5 LP CZ VR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMZ6 LN CZ VR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* zeroing and clock inverters
XMZN CZB CZ VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMZP CZB CZ VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMCN CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMCP CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Strobe latch, open while CLK is high. STB and CZ change just after rising
* edges, so the latch holds them steady for the whole low phase of the clock.
* CZ high clears the held strobe, so the latch never strobes while it zeroes.
XMG1 GU CLKB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMG2 SM STB GU VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMG3 SM CZB GU VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMG4 SM STB GD1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMG5 GD1 CZB GD2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMG6 GD2 CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMG7 SQ SM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMG8 SQ SM VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMG9 GK1 CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMG10 SM SQ GK1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMG11 SM SQ GK2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMG12 GK2 CLKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* latch enable, high only while CLK is low and the held strobe is set
XMG13 GE CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMG14 EN SM GE VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMG15 EN CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMG16 EN SM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* latch, evaluates while EN is high
XMLT LT EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMI1 X1 LP LT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMI2 X2 LN LT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMN1 Q1 Q2 X1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2 Q2 Q1 X2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP1 Q1 Q2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP2 Q2 Q1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* latch reset
XMR1 Q1 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR2 Q2 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR3 X1 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMR4 X2 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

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

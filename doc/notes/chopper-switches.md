# OTA choppers

The OTA chops its input pair and its mirror load with PHI_CHOP (port CHOP). The input chopper connects INN to G1 and VCM (INP) to G2 while CHOP is low, and swaps them while CHOP is high. The output chopper connects the load's gate line (DIODE) to D1 and STAGE1 to D2 while CHOP is low, and swaps them while CHOP is high. CHOP = 0 is the connection of the unchopped OTA. Every switch is a transmission gate on CHOPT and CHOPB, which the OTA makes from CHOP with an inverter and a pass gate of the same size.

| Switch | Joins | Closed at | NMOS (W/L um) | PMOS (W/L um) |
|---|---|---|---|---|
| XSA | INN to G1 | CHOP = 0 | 0.42/0.15 | 0.5/0.35 |
| XSB | INP to G2 | CHOP = 0 | 0.42/0.15 | 0.5/0.35 |
| XSC | INN to G2 | CHOP = 1 | 0.42/0.15 | 0.5/0.35 |
| XSD | INP to G1 | CHOP = 1 | 0.42/0.15 | 0.5/0.35 |
| XOA | D1 to DIODE | CHOP = 0 | 1/0.15 | 2/0.35 |
| XOB | D2 to STAGE1 | CHOP = 0 | 1/0.15 | 2/0.35 |
| XOC | D2 to DIODE | CHOP = 1 | 1/0.15 | 2/0.35 |
| XOD | D1 to STAGE1 | CHOP = 1 | 1/0.15 | 2/0.35 |

Four always-off PMOS fingers (XLEAKA to XLEAKD, pfet_01v8_lvt 4.7/0.35) balance the leakage of INN. Each has its gate and body on VDD, its drain on INN and its source on INP.

## Input switches and leakage

Each pair gate is on INN for half the time, so all four input switches are the same gate, and INN always carries two NMOS and two PMOS junctions of them. The switches are kept small because their channel charge reaches INN at every flip. The NMOS is the smallest nfet_01v8_lvt. The PMOS of 0.5 um is the narrowest that settles the pair's gate within a quarter clock (62.5 ns) at ss_cold. After a flip with 10 mV between INN and VCM, the slower of the two gates settles within 1% as listed below (extracted core at ss_cold, INN, VCM and OUT held by sources, a short deck outside the signoff configuration).

| Input PMOS (um) | Gate rising | Gate falling |
|---|---|---|
| 0.42 | 64.5 ns | 49.3 ns |
| 0.5 | 56.9 ns | 39.3 ns |
| 0.6 | 50.5 ns | 31.3 ns |

The 0.42 um and 0.5 um rows come from their own layouts. The 0.6 um row is the 0.5 um extraction with the four input PMOS widened.

The small switches no longer balance the leakage of INN at 125 C, where the NMOS junctions and the open S_rst1 take current out of the node. The leakage fingers return it from the n-well. Their junctions never switch, so they add no charge at a flip. A finger has one junction on INN and one on INP, so the two inputs carry the same junctions. Its gate is on VDD, about 1 V above the channel, so no current flows between INN and INP. The fingers are placed above the input switches' PMOS row, each between two of the switches' clock connections. Two are on the G1 side, with the strip on INN to the left, and their mirror images are on the G2 side. Each strip drops to its track in metal3.

The signed current into INN at ff_hot is listed below (`signoff sim signoff/oleslope.toml leakage --corner ff_hot --samples 0 --at chop=0,1`, extracted core).

| State | Core into INN | S_rst1 | Whole node |
|---|---|---|---|
| CHOP = 0 | +9.07 pA | -8.59 pA | +0.48 pA |
| CHOP = 1 | +9.07 pA | -8.59 pA | +0.48 pA |

## Charge at the flips

The chop_charge testbench closes the integrator loop through 20 pF of C_int, with R_int to X held at VCM and OUT starting at 1.0 V. It flips CHOP up at 1.5 us and back 2 us later, as the sequencer does every 8 clocks, and prints the net charge into the core's INN lead over the pair of flips (chop_charge_fc) with the leakage of each state taken out. Each flip alone moves about 0.4 fC through the clocks' coupling to INN, which the next flip takes back. The row chopper_charge holds the net within 0.02 fC. Two layout rules keep the clocks' share small. The G1 and G2 halves of the chopper are mirror images, and the supply tracks VDD_low and VSS_high run between the clock tracks and the lanes. The loop adds the input switches' own charge and the pair's drain swap, which the note on the mid-scale code with the chopper running describes.

## Nulling resistor window

The output switches sit between the first stage's output drain and STAGE1, in series with the pair's current. Rz and XM6's gate both hang on STAGE1, so the zero is set by Rz alone and the switches' Ron does not move it. The rz testbench therefore reads the branch time constant as v(STAGE1)/v(CZ), in both chopper states. Read at D2, the same ratio would add Ron times the whole capacitance on STAGE1 to Rz Cc.

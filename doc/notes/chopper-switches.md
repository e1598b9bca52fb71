# OTA choppers

The OTA chops its input pair and its mirror load with PHI_CHOP (port CHOP). The input chopper connects INN to G1 and VCM (INP) to G2 while CHOP is low, and swaps them while CHOP is high. The output chopper connects the load's gate line (DIODE) to D1 and STAGE1 to D2 while CHOP is low, and swaps them while CHOP is high. CHOP = 0 is the connection of the unchopped OTA. Every switch is a transmission gate on CHOPT and CHOPB, which the OTA makes from CHOP with an inverter and a pass gate of the same size.

| Switch | Joins | Closed at | NMOS (W/L um) | PMOS (W/L um) |
|---|---|---|---|---|
| XSA | INN to G1 | CHOP = 0 | 0.42/0.15 | 5.5/0.35 |
| XSB | INP to G2 | CHOP = 0 | 0.42/0.15 | 5.5/0.35 |
| XSC | INN to G2 | CHOP = 1 | 0.42/0.15 | 5.5/0.35 |
| XSD | INP to G1 | CHOP = 1 | 0.42/0.15 | 5.5/0.35 |
| XOA | D1 to DIODE | CHOP = 0 | 1/0.15 | 2/0.35 |
| XOB | D2 to STAGE1 | CHOP = 0 | 1/0.15 | 2/0.35 |
| XOC | D2 to DIODE | CHOP = 1 | 1/0.15 | 2/0.35 |
| XOD | D1 to STAGE1 | CHOP = 1 | 1/0.15 | 2/0.35 |

## Input switches and leakage

Each pair gate is on INN for half the time, so all four input switches are the same gate, and INN always carries four NMOS and four PMOS junctions of them. The NMOS is the smallest nfet_01v8_lvt. The PMOS is made 5.5 um wide so that its junction leakage into INN at 125 C slightly exceeds the NMOS's leakage out of INN, because the open S_rst1 takes about 8.6 pA out of INN. Settling does not set the size. After a flip with 10 mV between INN and VCM, the pair's gates settle within 1% in 5.5 ns at ss_cold, against a quarter clock of 62.5 ns (extracted core, INN, VCM and OUT held by sources).

The signed current into INN from the whole extracted core at ff_hot, with INN and VCM at 1.0 V, is listed below. It is the same with OUT held at 1.0 V and with OUT free on 10 pF.

| State | Into INN at ff_hot |
|---|---|
| CHOP = 0 | +3.75 pA |
| CHOP = 1 | +3.75 pA |

## Charge at the flips

The chop_charge testbench closes the integrator loop through 20 pF of C_int, with R_int to X held at VCM and OUT starting at 1.0 V. It flips CHOP up at 1.5 us and back 2 us later, as the sequencer does every 8 clocks, and prints the net charge into the core's INN lead over the pair of flips (chop_charge_fc) with the leakage of each state taken out. Each flip alone moves about 0.4 fC through the clocks' coupling to INN, which the next flip takes back. The row chopper_charge holds the net within 0.02 fC. Two layout rules keep the clocks' share small. The G1 and G2 halves of the chopper are mirror images, and the supply tracks VDD_low and VSS_high run between the clock tracks and the lanes. The loop adds the input switches' own charge and the pair's drain swap, which the note on the mid-scale code with the chopper running describes.

## Nulling resistor window

The output switches sit between the first stage's output drain and STAGE1, in series with the pair's current. Rz and XM6's gate both hang on STAGE1, so the zero is set by Rz alone and the switches' Ron does not move it. The rz testbench therefore reads the branch time constant as v(STAGE1)/v(CZ), in both chopper states. Read at D2, the same ratio would add Ron times the whole capacitance on STAGE1 to Rz Cc.

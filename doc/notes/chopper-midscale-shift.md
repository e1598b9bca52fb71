# Mid-scale code with the chopper running

With the first chopper (5.5 um input PMOS) one mid-scale conversion at tt read 129 with the chopper running and 128 with the core's CHOP tied to VSS, both on the extracted core with schematic blocks (`signoff sim signoff/oleslope.toml conversion --corner tt --samples 0 --at vin_fs=0.5`, and the same deck with CHOP tied low). The error of +1 LSB is within the rows conversion_typical and conversion_corners, but the unchopped converter reads 128. The committed core has 0.5 um input PMOS and reads 128 with the chopper running (attempt 4 below).

## Where the charge comes from

The core puts a net charge into INN at every pair of flips in the closed integrator loop. The first chop_charge testbench held INN, VCM and OUT with sources and read -0.008 fC a pair at tt, so it missed this. The testbench now closes the loop through 20 pF of C_int with R_int to X held at VCM, and reads the charge in the core's INN lead. On the extracted core with the 5.5 um input PMOS it gave +0.856 fC a pair at tt, +0.672 fC at ss_cold and +1.088 fC at ff_hot (`signoff sim signoff/oleslope.toml chop_charge --corner tt,ss_cold,ff_hot --samples 0`), so the row chopper_charge was missed. The step of OUT less INN on C_int across the flips gives the same charge within a few percent.

Two parts add up.

| Part | Scales with | Sign |
|---|---|---|
| Switch charge | Width of either device of the input switches | Positive at tt |
| Drain swap | Drain difference D2 less D1 in the loop, so with the OUT level | Follows INN less VCM |

The first part falls with the input switches' size. With the input PMOS at 5.5, 1 and 0.42 um, the schematic core at tt gives about +0.5, +0.05 and +0.014 fC a pair. A wider NMOS adds charge of the same sign (+0.13 fC with 2 um NMOS and 1 um PMOS), so the two devices of a gate do not cancel.

The second part is the pair's own gate-drain capacitance. In the loop the first stage holds D1 and D2 apart by its share of the second stage's offset, and the output chopper swaps them at every flip. The gate on INN then passes Cgd times that step into INN. At ss_cold with minimum input switches, moving OUT from 0.5 to 1.1 V moved INN less VCM from +0.038 to -0.053 mV and the charge from -0.047 to +0.074 fC a pair, about 0.67 pF of apparent capacitance a flip. Delaying either chopper's clocks by 10 ns against the other changed it little. A capacitor from each gate line to the other side's drain (neutralization) cancels it, because the two drains move by equal and opposite steps.

## Attempts

The limit of the row chopper_charge is 0.02 fC a pair. Attempts 1 to 3 were run on the schematic core, and attempt 4 is the committed core. None meets the row at every corner.

| Attempt | Input switches | Other changes | Core | tt (fC) | ss_cold (fC) | ff_hot (fC) |
|---|---|---|---|---|---|---|
| 1 | NMOS 0.42/0.15, PMOS 0.42/0.35 | none | schematic | +0.014 | +0.053 | -0.034 |
| 2 | as 1 | MIM 1.85 x 1.85 um from G1 to D2 and G2 to D1, always-off PMOS 1/0.35 on INN and INP | schematic | +0.012 | -0.049 | -0.007 |
| 3 | as 1 | as 2 with MIM 1.72 x 1.72 um | schematic | +0.011 | -0.019 | -0.037 |
| 4 | NMOS 0.42/0.15, PMOS 0.5/0.35 | four always-off PMOS 4.7/0.35 from INN to INP, no MIM | extracted | +0.028 | +0.240 | -0.264 |
| 4 | as above | as above | schematic | +0.006 | +0.198 | -0.236 |

Attempt 1 was run in a separate loop deck of the same form with the PDK's own corner libraries and OUT at 1.0 V. Attempts 2 and 3 were run with `signoff sim signoff/oleslope.toml chop_charge --corner tt,ss_cold,ff_hot --samples 0 --schematic`, with the MIM's side given as a parameter. At ss_cold the result crosses zero near 1.63 um (+0.007 fC) and at ff_hot near 1.9 um, about 0.029 fC for every fF at both corners with opposite signs. With one capacitor for both corners, about -0.028 fC is left at each, which the switch charge at those corners sets.

Attempt 3 also misses the row leakage_inn. The always-off PMOS of 1 um is too small once the input PMOS shrinks, and INN takes -26.3 pA at ff_hot in both states (`signoff sim signoff/oleslope.toml leakage --corner ff_hot --samples 0 --schematic --at chop=0,1`).

Attempt 4 is drawn. Its input PMOS is the narrowest that settles the pair's gate within a quarter clock at ss_cold on the extracted core, which the note on the OTA choppers lists. The leakage fingers bring the whole of INN to +0.48 pA at ff_hot in both states. It was run with the commands below, on the extracted core unless the line says otherwise.

| Run | Command |
|---|---|
| Charge | `signoff sim signoff/oleslope.toml chop_charge --corner tt,ss_cold,ff_hot --samples 0` (and with `--schematic`) |
| Leakage | `signoff sim signoff/oleslope.toml leakage --corner ff_hot --samples 0 --at chop=0,1` |
| OTA and Rz | `signoff sim signoff/oleslope.toml ota rz --corner tt,ss_cold,ff_hot --samples 0 --at chop=0,1` |
| Reference and start-up | `signoff sim signoff/oleslope.toml reference startup --corner tt --samples 0` |
| Conversion | `signoff sim signoff/oleslope.toml conversion --corner tt --samples 0 --at vin_fs=0.5` |

Its other figures are listed below.

| Row | Figure | Where |
|---|---|---|
| leakage_inn | +0.48 pA | ff_hot, CHOP = 0 and 1 |
| ota_gain | 70.44 dB worst | ff_hot, CHOP = 1 |
| ota_phase_margin | 58.46 deg worst | ff_hot, CHOP = 1 |
| ota_zero_left_half_plane | 1.649 worst | ff_hot, CHOP = 1 |
| ota_zero_beyond_gbw | 0.722 worst | ss_cold, CHOP = 0 |
| reference_line | 1.23 % | tt, -40 C |
| startup | 3.95 uA | tt |
| conversion_typical | code 128, 0 LSB | tt, vin_fs = 0.5 |

The OTA and Rz figures differ between the two chopper states by less than 0.1 deg and 0.001. With the switch charge nearly gone, the pair's drain swap is left. It is +0.20 fC at ss_cold and -0.24 fC at ff_hot on the schematic, against a few hundredths of a fC in the scratch loop deck of attempt 1 at OUT = 1.0 V. The extraction adds about +0.02 to +0.04 fC at each corner. The conversion at tt reads 128, where the charge is near zero. At ss_cold and ff_hot about 0.25 fC a pair of flips remains, so the row chopper_charge is missed there.

## Next steps

You can take attempt 4 as the starting point for neutralization. On its schematic, MIM capacitors from G1 to D2 and G2 to D1 of 1.5, 1.8 and 2.1 um a side give +0.027, -0.037 and -0.111 fC at ss_cold and -0.074, -0.011 and +0.064 fC at ff_hot (`signoff sim signoff/oleslope.toml chop_charge --corner ss_cold,ff_hot --samples 0 --schematic --at cnw=1.5,1.8,2.1`, with the side as a parameter in a scratch copy of the OTA). Near 1.75 um both corners are within about 0.03 fC, as in attempt 3. It must be drawn symmetrically in the chopper and tuned on the extracted core, because the extracted coupling from each gate line to the drains adds to both Cgd and the capacitor. Break-before-make clocks for the input switches and half-size dummies on the gate side were not tried.

# Crossing corners

The three CI corners pair slow devices with the cold end, low supply and high passives, and fast devices with the hot end, high supply and low passives. The specification's ranges also allow the crossings below, so each block's shortest bench is run once at each of them, outside CI. `sweeps/crossings.toml` includes `signoff/oleslope.toml` (signoff accepts the nested include) and adds the five corners.

| Corner | Process | VDD | Temp | Passives |
|---|---|---|---|---|
| ff_low_hot | ff | 1.62 V | 125 C | low |
| ss_hot | ss | 1.62 V | 125 C | low |
| ff_cold | ff | 1.98 V | -40 C | high |
| tt_high | tt | 1.8 V | 27 C | high |
| tt_low | tt | 1.8 V | 27 C | low |

## Running

    make crossings            # JOBS=2 by default

The target runs the reference, ota, comparator and switch benches, then startup at ramps of 1 us and 10 ms, then one conversion at mid-scale (`--samples 0 --at vin_fs=0.5`), each at all five corners, into `build/crossings/`. It stops at the first command that fails, and `signoff sim` fails when a row misses. It takes about 8 minutes on two cores, most of it in the five conversions.

The CI corners' figures below come from the same benches run from `signoff/oleslope.toml` with `--corner tt,ss_cold,ff_hot`. The rz bench is not in the target. Its figures come from:

    signoff sim sweeps/crossings.toml rz --corner tt,ss_cold,ff_hot,ff_low_hot,ss_hot,ff_cold,tt_high,tt_low

## Results

The core (bias and OTA) is simulated from its extracted layout, with capacitance only. The comparator, switches and RC are simulated from their schematics with estimated wire loads. Each entry is the worst of the bench's points at that corner. The reference bench sets its own temperatures (-40, 27 and 125 C) and sweeps VDD, so ff_hot and ff_low_hot give the same line figure. The switch has no passives, so tt_high and tt_low repeat tt. Entries in bold miss the plan budget.

| Figure | Row limit | Plan budget | tt | ss_cold | ff_hot | ff_low_hot | ss_hot | ff_cold | tt_high | tt_low |
|---|---|---|---|---|---|---|---|---|---|---|
| reference.line_pct (%) | at most 3 | at most 1 | **1.37** | **1.49** | **1.31** | **1.31** | **1.76** | **1.25** | **1.36** | **1.50** |
| startup.iref_ua | at least 1 | 4 nominal | 3.95 | 2.84 | 5.73 | 5.65 | 5.76 | 2.84 | 3.34 | 4.89 |
| startup.release_pct (%) | at most 1 | at most 0.1 | 3e-14 | 2e-20 | 2e-9 | 1e-9 | 1e-10 | 4e-18 | 6e-14 | 1e-14 |
| ota.dc_gain_db | at least 60 | at least 70 | 74.99 | 74.69 | 70.76 | 70.56 | 72.83 | 75.20 | 75.02 | 74.84 |
| ota.phase_margin_deg | at least 55 | at least 60 | 65.1 | 73.4 | **58.3** | **58.3** | 60.7 | 69.7 | 68.8 | 60.7 |
| ota.ugf_integrate_hz (MHz) | none | GBW at least 4 | 4.82 | 4.29 | 5.24 | 5.20 | 5.88 | 3.78 | 3.84 | 6.24 |
| rz.gbw_mhz (gm1/Cc) | none | at least 4 | 5.69 | 4.75 | 6.55 | 6.51 | 7.25 | 4.26 | 4.37 | 7.72 |
| rz.gm2_over_gm1 | none | at least 5 | **4.69** | 5.57 | **4.29** | **4.28** | **4.49** | 5.16 | **4.93** | **4.40** |
| rz.rz_gm2 | at least 1 | | 1.46 | 1.76 | 1.25 | 1.24 | 1.40 | 1.51 | 1.50 | 1.40 |
| rz.rz_gm1 | at most 1 | | 0.68 | 0.70 | 0.64 | 0.64 | 0.69 | 0.64 | 0.67 | 0.70 |
| comparator.offset_mv | within 0.2 | 0.2 | -0.02 | -0.02 | -0.02 | -0.02 | -0.02 | -0.02 | 0.02 | -0.02 |
| comparator.step_error_mv | at most 0.5 | at most 0.5 | 0 | 0 | 0 | 0 | 0 | 0.03 | 0 | 0 |
| comparator.kickback_fc | at most 2 | below 2 | 1e-4 | 6e-5 | 1e-4 | 9e-5 | 9e-5 | 3e-4 | 1e-4 | 7e-5 |
| comparator.delay_ns | at most 60 | 60 at ss_cold | 0.87 | 1.38 | 0.78 | 0.97 | 1.33 | 0.61 | 0.87 | 0.87 |
| comparator.idd_ua | none | at most 40 | 23.5 | 15.9 | **40.4** | 38.2 | 32.6 | 17.9 | 20.2 | 28.5 |
| comparator.cin_ff | none | about 50 | **72.9** | **74.3** | **72.1** | **73.6** | **75.5** | **74.1** | **72.3** | **73.6** |
| switch.ron_diff_kohm | at most 2 | at most 2 | 0.32 | 0.88 | 0.32 | 0.52 | 1.29 | 0.18 | 0.32 | 0.32 |
| switch.ron_rst_kohm | at most 10 | at most 10 | 2.83 | 5.10 | 1.39 | 2.98 | 4.52 | 1.09 | 2.83 | 2.83 |
| switch.ron_rst2_max_kohm | at most 10 | at most 10 | 1.50 | 6.35 | 0.78 | 1.49 | 2.57 | 0.66 | 1.50 | 1.50 |
| switch.leak_inn_pa | at most 50 | 100 into INN | 0.20 | 0.38 | 8.59 | 8.95 | 8.95 | 0.02 | 0.20 | 0.20 |
| switch.leak_pa | at most 50 | | 1.60 | 1.24 | 15.2 | 12.3 | 15.9 | 1.96 | 1.60 | 1.60 |
| conversion.code_error_lsb | within 1 at tt, 2 elsewhere | | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| conversion.idd_ua | at most 200 at tt | at most 100 at tt | 62.7 | 46.8 | 94.3 | 91.1 | 89.0 | 46.2 | 53.3 | 77.1 |

Every row holds at every crossing, and every block works there. Every mid-scale conversion reads 128.

## Plan budgets

The reference line change misses the 1% budget everywhere and is worst at ss_hot, 1.76% at 125 C, against 1.49% at ss_cold. The rise comes from the PMOS mirror's 4 um fingers (see the note on core finger binning). With XMP1, XMP2 and XMP3 put back as single 16 um devices and nothing else changed, ss_hot reads 1.31% and ss_cold 1.34%. At L = 8 um the kit's pfet_01v8_lvt bins change at W = 3, 5 and 7 um, so a 4 um finger takes another model, with a higher output conductance, than a 16 um device. Two 8 um fingers each were tried on a copy of the schematic and read the same as the single devices (1.36% at worst, ss_hot at -40 C), so the mirrors can be drawn that way. Those figures still miss 1%, as the README records.

The phase margin misses 60 deg at ff_low_hot (58.3 deg) exactly as it does at ff_hot, so supply has no part in it. The cause is gm2/gm1, 4.28 there against the plan's 5. In the schematic split into fingers, the second stage carries 26.6 uA at ff_hot (XG1 of the OTA bench, OUT at 0.35 V) where the single-device schematic carried 30.4 uA, and gm2 fell from 255 to 234 uS. The phase margin fell from 59.6 to 58.7 deg on the schematic and to 58.3 deg on the extracted core. Two more M7 fingers (ten of 2.5 um) were tried on a copy of the schematic. They give 61.0 deg at ff_hot and ff_low_hot, 67.9 deg at tt and 76.1 deg at ss_cold, with at least 70.8 dB of gain, for about 5 uA more at tt. This change belongs to the OTA and its layout, and is not made here.

The loop's unity-gain frequency with its real load falls to 3.78 MHz at ff_cold and 3.84 MHz at tt_high, below every CI corner. High passives raise Cc (1.60 pF against 1.48 pF at tt) and the beta multiplier's resistor, which lowers Iref and so gm1. The GBW itself, gm1/Cc from the rz bench, stays above 4 MHz (4.26 MHz at ff_cold), and the margin there is near 70 deg, so nothing needs to change.

The comparator draws 40.4 uA at ff_hot, a CI corner, just over its 40 uA budget. At the crossings it draws at most 38.2 uA (ff_low_hot). Running the PB reference branch (XMB1 and XMB2) at half its current would save about 2.9 uA at ff_hot without moving the tails. The comparator's INN capacitance (72 to 76 fF) misses its budget at every corner, as it does in CI.

An earlier pass ran on the core's schematic before it was split into fingers for layout. It gave the same verdicts except the OTA's DC gain at ff_low_hot, 69.8 dB at OUT of 0.35 V against 70.1 dB at ff_hot. There the output sink M7 had 0.16 V between its Vds and Vdsat, and the 1.62 V supply cut the input pair's Vds from 1.05 to 0.69 V, which raised its output conductance. The present core reads 70.6 dB there, which holds with 0.6 dB to spare.

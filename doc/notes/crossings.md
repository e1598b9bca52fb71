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

The target runs the reference, comparator, comparator_zero, switch and chop_charge benches, then the ota, rz and leakage benches in both chopper states (`--at chop=0,1`), then startup at ramps of 1 us and 10 ms, then one conversion at mid-scale (`--samples 0 --at vin_fs=0.5`), each at all five corners, into `build/crossings/`. Every command runs even after a row misses, and the target fails at the end if any did. With JOBS=6 it takes about 15 minutes, most of it in the five conversions.

## Results

The five crossings come from one run of `make crossings JOBS=6` on commit b6d96b1, and the CI corners from CI's run of commit bcd8516, on the same netlists. The core (bias, OTA and choppers) is simulated from its extracted layout, with capacitance only. The comparator, switches and RC are simulated from their schematics with estimated wire loads. Each entry is the worst of the bench's points at that corner, the greatest magnitude for a two-sided figure. The reference bench sets its own temperatures (-40, 27 and 125 C) and sweeps VDD, so ff_hot and ff_low_hot give the same line figure. The switch has no passives, so tt_high and tt_low repeat tt. The CI run takes the comparator's zeroed offset under mismatch at tt only and the leakage at ff_hot only, so those cells are empty at the other CI corners.

| Figure | tt | ss_cold | ff_hot | ff_low_hot | ss_hot | ff_cold | tt_high | tt_low |
|---|---|---|---|---|---|---|---|---|
| reference.line_pct | 1.23 | 1.34 | 1.13 | 1.13 | 1.36 | 1.15 | 1.24 | 1.24 |
| startup.iref_ua | 3.95 | 2.84 | 5.71 | 5.65 | 5.78 | 2.83 | 3.34 | 4.89 |
| startup.release_pct | 2.82e-14 | 2.27e-20 | 1.74e-09 | 1.38e-09 | 9.7e-11 | 3.79e-18 | 5.51e-14 | 1.19e-14 |
| ota.dc_gain_db (chop_0) | 75 | 74.8 | 70.4 | 70.3 | 72.8 | 75.3 | 75.1 | 74.9 |
| ota.dc_gain_db (chop_1) | 75 | 74.8 | 70.4 | 70.3 | 72.8 | 75.3 | 75.1 | 74.9 |
| ota.phase_margin_deg (chop_0) | 62.2 | 63 | 58.5 | 54.8 | 50.4 | 70.8 | 66.9 | 56.5 |
| ota.phase_margin_deg (chop_1) | 62.2 | 62.9 | 58.5 | 54.7 | 50.3 | 70.8 | 66.9 | 56.4 |
| rz.rz_gm2 (chop_0) | 1.98 | 2.47 | 1.65 | 1.64 | 1.85 | 2.12 | 2.06 | 1.88 |
| rz.rz_gm2 (chop_1) | 1.98 | 2.47 | 1.65 | 1.64 | 1.85 | 2.12 | 2.06 | 1.88 |
| rz.rz_gm1 (chop_0) | 0.709 | 0.722 | 0.659 | 0.655 | 0.696 | 0.687 | 0.698 | 0.723 |
| rz.rz_gm1 (chop_1) | 0.709 | 0.721 | 0.659 | 0.655 | 0.696 | 0.687 | 0.698 | 0.723 |
| chop_charge.chop_charge_fc | 0.0277 | 0.24 | -0.264 | -0.246 | -0.0748 | 0.118 | 0.0374 | 0.0142 |
| leakage.leak_inn_pa (chop_0) |  |  | 0.481 | -2.76 | -2.76 | 3.82 | 2.2 | 2.2 |
| leakage.leak_inn_pa (chop_1) |  |  | 0.481 | -2.76 | -2.76 | 3.82 | 2.2 | 2.2 |
| comparator.offset_mv | -0.00391 | 0.00391 | -0.0117 | -0.00391 | -0.00391 | -0.145 | -0.00391 | -0.00391 |
| comparator.step_error_mv | 0.00781 | 0.00781 | 0.0156 | 0 | 0 | 0.383 | 0.00781 | 0 |
| comparator.kickback_fc | 0.0144 | 0.0916 | 0.00239 | 0.00199 | 0.0061 | 0.0344 | 0.0323 | 0.00377 |
| comparator.delay_ns | 0.921 | 1.44 | 0.815 | 1.03 | 1.41 | 0.619 | 0.924 | 0.92 |
| comparator.idd_ua | 38.8 | 25.9 | 66.3 | 62.4 | 53.9 | 30.3 | 33.4 | 47.2 |
| comparator.cin_ff | 72.9 | 74.3 | 72.1 | 73.6 | 75.6 | 74.1 | 72.3 | 73.6 |
| comparator_zero.offset_mv |  |  |  | -0.00586 | -0.00195 | -0.143 | -0.00195 | -0.00195 |
| switch.ron_diff_kohm | 0.32 | 0.879 | 0.317 | 0.518 | 1.29 | 0.177 | 0.32 | 0.32 |
| switch.ron_rst_kohm | 2.83 | 5.1 | 1.39 | 2.98 | 4.52 | 1.09 | 2.83 | 2.83 |
| switch.ron_rst2_max_kohm | 1.5 | 6.35 | 0.782 | 1.49 | 2.57 | 0.66 | 1.5 | 1.5 |
| switch.leak_inn_pa | 0.201 | 0.38 | 8.59 | 8.95 | 8.95 | 0.02 | 0.201 | 0.201 |
| switch.leak_pa | 1.6 | 1.24 | 15.2 | 12.3 | 15.8 | 1.96 | 1.6 | 1.6 |
| conversion.code_error_lsb (vin_fs_0.5) | 0 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| conversion.idd_ua (vin_fs_0.5) | 88 | 66 | 131 | 126 | 123 | 66.2 | 75 | 108 |

The OTA's phase margin is 50.3 deg at ss_hot and 54.7 deg at ff_low_hot, below the row's 55 deg, in both chopper states, against 63.9 and 61.5 deg before the choppers. It also fails at ss, 1.62 V, -40 C with low passives, a crossing that the set above does not yet hold, and low passives with slow devices are where the margin is lowest. The row ota_phase_margin is judged at the CI corners, where it holds (58.5 deg at ff_hot), so CI does not see this, and it stands in `signoff/pending`. The output chopper's switch sits in the mirror's gate line, where its Ron adds to the diode's 1/gm and lowers the mirror pole, and the input switches, now at minimum size for their charge, add a pole at the pair's gates. Both resistances rise at 1.62 V and 125 C. Wider output switches on the gate line are the first thing to try, because they do not reach INN.

The row chopper_charge misses at every crossing but tt_low, as it does at the CI corners, and changes sign between the hot and the cold corners (the design note on the mid-scale code with the chopper running). Every other row holds at every crossing, and every mid-scale conversion reads 128 except at ss_cold, where it reads 129.

## Plan budgets before the choppers

This section comes from the crossing runs of the first release, before the choppers and the comparator's zeroing, and the table above supersedes its figures. The first pass of those runs, with the bias mirror in 4 um fingers and XM7 in 2.5 um fingers, found the line change at 1.49% at ss_cold and 1.76% at ss_hot, and the phase margin at 58.3 deg at ff_hot and ff_low_hot with gm2/gm1 at 4.29 and 4.28. Drawing XMP1 to XMP3 in two 8 um fingers, XM7 in eight 3.3 um fingers and XM6 in seven 16 um fingers (see the note on core finger binning) mended the phase margin and brought the line change down to the figures below.

The reference line change still misses the 1% budget at every corner, as the README records. The reference bench reads between 1.13% (ff_hot and ff_low_hot) and 1.36% (ss_hot, at -40 C).

The phase margin holds 60 deg at every corner. The ota bench reads its lowest at ff_hot and ff_low_hot, 61.48 and 61.47 deg, so supply has no part in it. The rz bench finds gm2/gm1 lowest at the same two corners, 5.49 and 5.48 against the plan's 5. The DC gain is lowest at ff_low_hot, 70.40 dB against 70.58 dB at ff_hot (ota bench). It holds the 70 dB budget everywhere, but with only 0.4 dB to spare at ff_low_hot.

The loop's unity-gain frequency with its real load (ota bench) is lowest at tt_high, 4.03 MHz, and at ff_cold, 4.05 MHz, below every CI corner. High passives raise Cc (1.68 pF at tt_high against 1.54 pF at tt, rz bench) and the beta multiplier's resistor, which lowers Iref (3.34 uA against 3.95 uA at tt, startup bench) and so gm1. Both corners hold 4 MHz with little to spare. The GBW itself, gm1/Cc from the rz bench, is at least 4.56 MHz (ff_cold).

The comparator bench draws 40.3 uA at ff_hot, a CI corner, just over the 40 uA budget, and at most 38.2 uA at the crossings (ff_low_hot). The comparator's INN capacitance (72.1 to 75.6 fF, comparator bench) misses its budget at every corner, as it does in CI.

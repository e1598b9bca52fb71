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

The five crossings come from one run of `make crossings` and the rz rows from the rz command above. The CI corners come from the same benches in a full `signoff run signoff/oleslope.toml`, which also runs startup at a 0.1 ms ramp and conversions at 0.25 and 0.75 of full scale. The table takes only the 1 us and 10 ms ramps and the mid-scale conversion there, as at the crossings. The rz command's CI corners agree with the full run to every printed digit.

The core (bias and OTA) is simulated from its extracted layout, with capacitance only. The comparator, switches and RC are simulated from their schematics with estimated wire loads. Each entry is the worst of the bench's points at that corner. The reference bench sets its own temperatures (-40, 27 and 125 C) and sweeps VDD, so ff_hot and ff_low_hot give the same line figure. The switch has no passives, so tt_high and tt_low repeat tt. Entries in bold miss the plan budget.

| Figure | Row limit | Plan budget | tt | ss_cold | ff_hot | ff_low_hot | ss_hot | ff_cold | tt_high | tt_low |
|---|---|---|---|---|---|---|---|---|---|---|
| reference.line_pct (%) | at most 3 | at most 1 | **1.23** | **1.34** | **1.13** | **1.13** | **1.36** | **1.15** | **1.24** | **1.24** |
| startup.iref_ua | at least 1 | 4 nominal | 3.95 | 2.84 | 5.71 | 5.65 | 5.78 | 2.83 | 3.34 | 4.89 |
| startup.release_pct (%) | at most 1 | at most 0.1 | 3e-14 | 2e-20 | 2e-9 | 1e-9 | 1e-10 | 4e-18 | 6e-14 | 1e-14 |
| ota.dc_gain_db | at least 60 | at least 70 | 75.04 | 74.78 | 70.58 | 70.40 | 72.79 | 75.29 | 75.10 | 74.88 |
| ota.phase_margin_deg | at least 55 | at least 60 | 68.4 | 76.7 | 61.5 | 61.5 | 63.9 | 73.1 | 72.0 | 64.1 |
| ota.ugf_integrate_hz (MHz) | none | GBW at least 4 | 5.02 | 4.52 | 5.40 | 5.37 | 6.00 | 4.05 | 4.03 | 6.45 |
| rz.gbw_mhz (gm1/Cc) | none | at least 4 | 5.92 | 4.98 | 6.75 | 6.72 | 7.38 | 4.56 | 4.58 | 7.97 |
| rz.gm2_over_gm1 | none | at least 5 | 6.13 | 7.46 | 5.49 | 5.48 | 5.83 | 6.77 | 6.47 | 5.72 |
| rz.rz_gm2 | at least 1 | | 1.98 | 2.47 | 1.65 | 1.64 | 1.85 | 2.12 | 2.06 | 1.88 |
| rz.rz_gm1 | at most 1 | | 0.71 | 0.73 | 0.66 | 0.66 | 0.70 | 0.69 | 0.70 | 0.73 |
| comparator.offset_mv | within 0.2 | 0.2 | -0.02 | -0.02 | -0.02 | -0.02 | -0.02 | 0.02 | -0.02 | -0.02 |
| comparator.step_error_mv | at most 0.5 | at most 0.5 | 0 | 0 | 0 | 0 | 0 | 0.03 | 0 | 0 |
| comparator.kickback_fc | at most 2 | below 2 | 1e-4 | 6e-5 | 1e-4 | 9e-5 | 9e-5 | 3e-4 | 1e-4 | 7e-5 |
| comparator.delay_ns | at most 60 | 60 at ss_cold | 0.87 | 1.38 | 0.78 | 0.97 | 1.33 | 0.61 | 0.87 | 0.87 |
| comparator.idd_ua | none | at most 40 | 23.5 | 15.9 | **40.3** | 38.2 | 32.8 | 17.9 | 20.2 | 28.5 |
| comparator.cin_ff | none | about 50 | **72.9** | **74.3** | **72.1** | **73.6** | **75.6** | **74.1** | **72.3** | **73.6** |
| switch.ron_diff_kohm | at most 2 | at most 2 | 0.32 | 0.88 | 0.32 | 0.52 | 1.29 | 0.18 | 0.32 | 0.32 |
| switch.ron_rst_kohm | at most 10 | at most 10 | 2.83 | 5.10 | 1.39 | 2.98 | 4.52 | 1.09 | 2.83 | 2.83 |
| switch.ron_rst2_max_kohm | at most 10 | at most 10 | 1.50 | 6.35 | 0.78 | 1.49 | 2.57 | 0.66 | 1.50 | 1.50 |
| switch.leak_inn_pa | at most 50 | 100 into INN | 0.20 | 0.38 | 8.59 | 8.95 | 8.95 | 0.02 | 0.20 | 0.20 |
| switch.leak_pa | at most 50 | | 1.60 | 1.24 | 15.2 | 12.3 | 15.8 | 1.96 | 1.60 | 1.60 |
| conversion.code_error_lsb | within 1 at tt, 2 elsewhere | | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| conversion.idd_ua | at most 200 at tt | at most 100 at tt | 72.5 | 55.6 | 105.2 | 102.1 | 101.6 | 54.0 | 61.7 | 88.7 |

Every row holds at every crossing, and every block works there. Every mid-scale conversion reads 128, at the CI corners and at the crossings.

## Plan budgets

The first pass of these runs, with the bias mirror in 4 um fingers and XM7 in 2.5 um fingers, found the line change at 1.49% at ss_cold and 1.76% at ss_hot, and the phase margin at 58.3 deg at ff_hot and ff_low_hot with gm2/gm1 at 4.29 and 4.28. Drawing XMP1 to XMP3 in two 8 um fingers, XM7 in eight 3.3 um fingers and XM6 in seven 16 um fingers (see the note on core finger binning) mended the phase margin and brought the line change down to the figures below.

The reference line change still misses the 1% budget at every corner, as the README records. The reference bench reads between 1.13% (ff_hot and ff_low_hot) and 1.36% (ss_hot, at -40 C).

The phase margin holds 60 deg at every corner. The ota bench reads its lowest at ff_hot and ff_low_hot, 61.48 and 61.47 deg, so supply has no part in it. The rz bench finds gm2/gm1 lowest at the same two corners, 5.49 and 5.48 against the plan's 5. The DC gain is lowest at ff_low_hot, 70.40 dB against 70.58 dB at ff_hot (ota bench). It holds the 70 dB budget everywhere, but with only 0.4 dB to spare at ff_low_hot.

The loop's unity-gain frequency with its real load (ota bench) is lowest at tt_high, 4.03 MHz, and at ff_cold, 4.05 MHz, below every CI corner. High passives raise Cc (1.68 pF at tt_high against 1.54 pF at tt, rz bench) and the beta multiplier's resistor, which lowers Iref (3.34 uA against 3.95 uA at tt, startup bench) and so gm1. Both corners hold 4 MHz with little to spare. The GBW itself, gm1/Cc from the rz bench, is at least 4.56 MHz (ff_cold).

The comparator bench draws 40.3 uA at ff_hot, a CI corner, just over the 40 uA budget, and at most 38.2 uA at the crossings (ff_low_hot). The comparator's INN capacitance (72.1 to 75.6 fF, comparator bench) misses its budget at every corner, as it does in CI.

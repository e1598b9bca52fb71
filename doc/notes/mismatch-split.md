# Offset split under mismatch

At 0.25 of full scale the code moves 0.64 LSB per mV of OTA offset and 0.73 LSB per mV of comparator offset. The OTA offset moves INN, and so both slope currents, while the comparator offset moves the trip point along a de-integration ramp of 1.37 mV a clock. The conversion_mismatch row sums both over its 30 fixed-seed samples at tt. To see which block carries that spread, you measure the two offsets apart over the same 30 seeds.

## Running

    make mismatch-split       # JOBS=2 by default; about 5 minutes for the offsets and 35 for the second draw

The target runs two decks through `sweeps/mismatch.toml` with 30 samples at tt, into `build/mismatch-split/`, and then converts a second draw of 40 samples (`--seed 7`) at 0.25 of full scale into `build/mismatch-split/second-draw/`:

| Deck | Figure | Set-up |
|---|---|---|
| `sweeps/ota_offset.sp` | ota_offset_mv, ota_residual_mv | the core as a unity follower on VCM, OUT less INP at the operating point with CHOP low, and the mean of both chopper states |
| `sweeps/comparator_offset.sp` | offset_mv | the comparator after zeroing with its inputs tied, threshold bisected to 3.9 uV within 1 mV, one strobe a run |

`spec/values.csv` lists every sample under the rows ota_residual_samples and comparator_offset_samples, and the rows ota_residual_sigma and comparator_offset_sigma hold the sigmas to the plan's budgets. The row ota_state_offset_sigma prints the sigma of one chopper state and gates nothing. The target runs every command and exits non-zero at the end when a row misses.

A seed draws each device in the order in which the deck lists it, so sample n of the OTA deck does not hold the same OTA as sample n of a conversion. Only the sigmas compare, and each sigma from 30 samples carries about 13% of standard error.

## Results before cancellation

The core is simulated from its extracted layout and the comparator from its schematic. The figures come from one run of `make mismatch-split`, and the OTA's 300 samples from the same bench run alone:

    signoff sim sweeps/mismatch.toml ota_offset --corner tt --samples 300 -j 2

| Block | Mean | Sigma, 30 samples | Sigma, 300 samples | Plan sigma | LSB per mV | Sigma in LSB |
|---|---|---|---|---|---|---|
| OTA | +0.09 mV | 1.35 mV | 1.45 mV | 0.8 mV | 0.64 | 0.86 (0.93 over 300) |
| Comparator | +0.12 mV | 1.53 mV | | 1.5 mV | 0.73 | 1.12 |

Over 300 samples the OTA reads a sigma of 1.45 mV and a mean of +0.04 mV. The sigma is close to the 1.5 mV that the kit's matching constants give for this input pair and mirror load, and the 30 samples read 7% low, well within their error. The OTA's mean lies near zero now that XM6 runs at the mirror load's current density (see the note on core finger binning). XM6's two added fingers also changed the core's netlist, so a seed no longer draws the same devices as it did on the earlier core.

The two terms add as root sum of squares. With the OTA at 1.35 mV they predict 1.41 LSB, and 1.45 LSB with the 300-sample figure. An input centred between two strobes adds 1/12 LSB squared of rounding, which gives 1.44 and 1.48 LSB. The conversion_mismatch row of a full `signoff run signoff/oleslope.toml`, on the same netlists, reads -3 to +5 LSB with a sigma of 2.04 LSB and a mean of +0.63 LSB.

The measured sigma lies 38 to 42% above the predictions, about three standard errors of a 30-sample sigma. Three of its 30 samples read 4 or 5 LSB, each more than 2.5 predicted sigmas from zero. Either this set of 30 reads high, or a source outside the two offsets adds about 1.4 LSB in quadrature. A second draw of 60 samples settles it: it reads -2 to +4 LSB with a sigma of 1.45 LSB and a mean of +0.72 LSB, as predicted, so the row's 30 samples read high by chance.

    signoff sim signoff/oleslope.toml conversion --corner tt --samples 60 --seed 2 --at vin_fs=0.25

## Conclusion before cancellation

The comparator carries 63% of the predicted variance with the 30-sample OTA figure and 59% with the 300-sample one. It reads 1.53 mV against its own 1.5 mV budget, a miss well within the 13% error of 30 samples. The OTA, at 1.45 mV against 0.8 mV, carries the excess over the plan. With the OTA at its budget (0.51 LSB) the prediction falls to 1.23 LSB, against the plan's 1.2 LSB. The offset that must come down is therefore the OTA's. The row's own 30 samples read 2.04 LSB, and 3 sigma of 6.1 LSB is above its limit of 5, although each sample holds. With the 60 further samples at 1.45 LSB, a smaller OTA offset alone would bring the spread to the plan.

## With the offsets cancelled

The OTA is now chopped and the comparator zeroed, and the same target measures what is left. The OTA deck takes the operating point in both chopper states and prints their mean as ota_residual_mv, the offset that chopping leaves, beside the offset with CHOP low. The comparator deck zeroes the comparator with its inputs tied before it bisects the threshold. The target also converts a second draw of 40 samples (`--seed 7`) at 0.25 of full scale.

| Figure | Before cancellation | After | Run |
|---|---|---|---|
| OTA offset, one chopper state, sigma | 1.35 mV | 1.48 mV | `make mismatch-split` |
| OTA offset left after chopping, sigma | | 0.021 mV (worst sample +0.048 mV) | same |
| Comparator threshold, sigma | 1.53 mV | 0.012 mV (worst sample -0.029 mV) | same |
| Code at 0.25 of full scale, the row's 30 samples | -3 to +5 LSB, sigma 2.04 LSB | 0 LSB in all 30, sigma 0 | conversion_mismatch_cancelled in CI's run of commit bcd8516 |
| Code at 0.25 of full scale, second draw of 40 | | 0 LSB in all 40, sigma 0 | `make mismatch-split` |

The OTA's offset in one state is as large as before, because chopping changes its sign and not its size, and the two states' offsets cancel to 1.4% of it. The comparator's residual is the latch's offset over the gain of about 400 ahead of it. Together the two residuals move the code by about 0.02 LSB of sigma, so every sample converts like the nominal circuit and the code no longer spreads.

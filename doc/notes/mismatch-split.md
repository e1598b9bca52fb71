# Offset split under mismatch

At 0.25 of full scale the code moves 0.64 LSB per mV of OTA offset and 0.73 LSB per mV of comparator offset. The OTA offset moves INN, and so both slope currents, while the comparator offset moves the trip point along a de-integration ramp of 1.37 mV a clock. The conversion_mismatch row sums both over its 30 fixed-seed samples at tt. To see which block carries that spread, you measure the two offsets apart over the same 30 seeds.

## Running

    make mismatch-split       # JOBS=2 by default, about 6 minutes

The target runs two decks through `sweeps/mismatch.toml` with 30 samples at tt, into `build/mismatch-split/`:

| Deck | Figure | Set-up |
|---|---|---|
| `sweeps/ota_offset.sp` | ota_offset_mv | the core as a unity follower on VCM, OUT less INP at the operating point |
| `sweeps/comparator_offset.sp` | offset_mv | the comparator bench's fixture, threshold bisected to 20 uV within 10 mV, one strobe a run |

The comparator bench itself prints offset_mv too, but its delay measures find no edge in a sample whose offset exceeds their 0.5 mV overdrive, and that voids the sample. `spec/values.csv` lists every sample under the rows ota_offset_samples and comparator_offset_samples, and the rows ota_offset_sigma and comparator_offset_sigma hold the sigmas to the plan's budgets. The target exits non-zero while the OTA misses its budget.

A seed draws each device in the order in which the deck lists it, so sample n of the OTA deck does not hold the same OTA as sample n of a conversion. Only the sigmas compare, and each sigma from 30 samples carries about 13% of standard error.

## Results

The core is simulated from its extracted layout and the comparator from its schematic.

| Block | Mean | Sigma, 30 samples | Plan sigma | LSB per mV | Sigma in LSB |
|---|---|---|---|---|---|
| OTA | +0.14 mV | 1.14 mV | 0.8 mV | 0.64 | 0.73 |
| Comparator | -0.25 mV | 1.46 mV | 1.5 mV | 0.73 | 1.06 |

The OTA's 30 samples read low. Over 300 samples its sigma is 1.40 mV, and 1.48 mV on the core's former schematic (1.56 mV over the first 30), close to the 1.5 mV that the kit's matching constants give for this input pair and mirror load.

The two terms add as root sum of squares. With the OTA at 1.14 mV they predict 1.29 LSB, and 1.39 LSB with the 300-sample figure. An input centred between two strobes adds 1/12 LSB squared of rounding, which gives 1.32 and 1.42 LSB. The conversion_mismatch row, run on the same netlists, reads -4 to +3 LSB with a sigma of 1.48 LSB:

    signoff sim signoff/oleslope.toml conversion --corner tt --samples 30 --at vin_fs=0.25

On the core's former schematic the row read 1.76 LSB, against 1.46 LSB predicted from 1.56 mV and 1.46 mV. Both agree within the error of 30 samples, so no third source is needed to explain the spread.

## Conclusion

The comparator carries the larger share, 1.06 LSB or about 60% of the variance, but it lies within its own 1.5 mV budget. The OTA, at 1.40 mV against 0.8 mV, carries the excess over the plan. With the OTA at its budget (0.51 LSB) the prediction falls to 1.18 LSB, the plan's 1.2 LSB. The offset that must come down is therefore the OTA's. A smaller comparator offset would also narrow the spread, but the comparator already meets its budget.

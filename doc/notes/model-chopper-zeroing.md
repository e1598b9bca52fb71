# Chopper, zeroing and strobe gate in the model

The real-number model follows PHI_CHOP, PHI_CZ and PHI_STB from the same sequencer as the transistors.

## Chopped OTA

The OTA's static transfer is taken twice from the core in its follower loop, once with CHOP low and once with CHOP high, and the model solves OUT and INN on the table of the current chopper state. A flip keeps the charge on C_int, so INN moves by the difference of the two offsets and the current through R_int follows. INTEGRATE holds 128 clocks in each state, so a chopped offset cancels there, and DEINTEGRATE leaves at most 8 clocks unbalanced. With today's core, whose CHOP port is not yet connected to choppers, the two tables are the same.

## Comparator zeroing and strobe gate

The comparator's threshold is taken after its own zeroing. The deck holds CZ high with the inputs tied for four clocks, drops CZ for one more clock with the inputs still tied, and then raises STB and bisects the threshold on the corner's de-integration ramp. The model stores OUT less INN as PHI_CZ falls and adds it to that threshold, so a zeroing that ends after S_rst opens stores part of the ramp. The threshold then drifts linearly from the end of zeroing, at the rate that the comparator drift deck measures over 517 us with the preamplifier held 300 mV to the side that INTEGRATE drives it to.

The latch is strobed only on falling clock edges while PHI_STB is high, and CMP holds its last decision otherwise. A strobe while PHI_CZ is high gives X, because the latch then sees equal inputs.

## Leakage into INN

The leakage is the current into INN of every device on it, with its sign, in each chopper state (see the note on the sign of the model's leakage). It is the same measure as the `leakage` bench.

## Parameters

The model bench prints these beside its other parameters:

| Figure | Meaning |
|---|---|
| ota_offset_mv, ota_offset_chop_mv | OTA offset (INN less INP) where RESET leaves OUT, CHOP low and high |
| ota_gain_min_db | least OTA gain over OUT of 0.35 to 1.1 V in either state |
| leak_inn_pa, leak_inn_chop_pa | current into INN, CHOP low and high |
| cmp_offset_mv | comparator threshold (OUT less INN) after zeroing |
| cmp_drift_uv_per_ms | change of that threshold with time since zeroing ended |

## Logic bench

The logic bench checks PHI_CZ (clocks 0 to 18), PHI_STB (275 to 531) and PHI_CHOP (flips at the starts of clocks 28, 36 and on to 524, low from clock 0) on every clock of every frame, including the frames that `en` and `rst_n` cut. It also counts INTEGRATE's clocks in each chopper state, which must be 128 and 128. Its predicted counts walk DEINTEGRATE in 8-clock segments with each state's slope and the drifting threshold, so they stay exact when the two states differ. The planted fault seq_zero_after_reset ends the zeroing at clock 20, after S_rst opens, and fails logic_bench.

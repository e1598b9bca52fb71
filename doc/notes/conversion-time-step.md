# Conversion time step and tolerance

The comparator testbench showed latch decisions flipping at about 2 mV when ngspice ran with its default step, and a 50 ps maximum step cured it there. A whole frame at that step would cost far more than its CPU budget, so the whole-converter benches were checked instead, at tt with VIN set a fraction of an LSB above a code boundary:

| Maximum step | reltol | VIN above 128 (LSB) | Codes |
|---|---|---|---|
| 1 ns | 1e-4 | 0.05, 0.1, 0.15, 0.2 / 0.3 to 0.7 | 128 / 129 |
| 10 ns | 1e-4 | 0.05, 0.1, 0.15, 0.2 / 0.3 to 0.7 | 128 / 129 |
| 10 ns | 1e-4 | 0.25 (and 192 + 0.25) | 129 (193) |
| 10 ns | 1e-3 | 0.2 / 0.25, 0.3 (and 192 + 0.25) | 128 / 129 (193) |

Every setting puts the code boundary between 0.2 and 0.25 LSB above the ideal one, so neither the step nor the tolerance moved a decision at 0.05 LSB resolution. The preamplifier's gain of about 18 ahead of the latch keeps the latch's numerical error far below an LSB at the input. The conversion, ripple and range benches therefore run with a 10 ns maximum step and ngspice's default tolerances. One mid-scale frame at tt then costs about 69 s of CPU, against 190 s at a 1 ns step and reltol of 1e-4. Each run above was `signoff sim signoff/oleslope.toml conversion --corner tt --samples 0 --at vin_fs=...` with the step or tolerance changed in a copy of the deck or configuration.

## Transient tolerance with the XSPICE devices

ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device, and every whole-converter bench holds the bridges and the d_cosim sequencer. `set xtrtol=7` in the configuration's spice init gives the devices their default again. The check was repeated in chop mode, two frames a run, with VIN 0.1, 0.15, 0.2, 0.25 and 0.3 LSB above the centre of code 128 at tt (`signoff sim signoff/oleslope.toml conversion --corner tt --samples 0 --at vin_fs=...`, five runs in parallel for each setting):

| Setting | 0.1 to 0.25 LSB above | 0.3 LSB above | Analysis time of a two-frame run |
|---|---|---|---|
| trtol 1 (ngspice's choice) | 128 in both frames and in the pair | 129 in both frames and in the pair | 445 to 454 s |
| xtrtol 7 | 128 in both frames and in the pair | 129 in both frames and in the pair | 317 to 334 s |

Both settings put the boundary between 0.25 and 0.3 LSB above the ideal one, so the tolerance moves no decision at 0.05 LSB resolution, and the benches run with xtrtol 7. The times were taken with ten runs sharing eight cores; one two-frame run alone took 261 s with trtol 1.

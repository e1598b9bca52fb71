# oleslope

oleslope is an 8-bit dual-slope ADC macro for a SKY130 microcontroller. It converts slow sensor and battery voltages at 7.5 kS/s from a 4 MHz clock, runs from 1.62 to 1.98 V over -40 to 125 C, and is built so that its code holds still while the microcontroller's logic switches on the same supply. The code is

    code = round(256 (VIN - VCM) / (VCM - VREFN)),  clamped to 0..255

with VCM = 1.0 V and VREFN = 0.5 V, so 1 LSB is 1.953 mV at the input. One resistor and one capacitor carry both slopes and one clock times both, so the code depends on neither R, C nor the clock.

## Block diagram

    VIN ---[S_in x2]--+                 +-----------[C_int 20p]----------+
                      X--[R_int 4.57M]-INN--[S_rst1]--M--[S_rst2 x2]-----+
    VREFN --[S_ref]---+                 |              |                 |
                                        |           [S_mid]--VCM         |
                               VCM --INP|  oleslope_ota  OUT ------------+--> INP  oleslope_comparator  OUT --> CMP
                                        |   (Miller, Cc + Rz)                INN <- INN (summing node)
                                oleslope_bias (beta multiplier, start-up) --> OTA sinks, IBCMP --> comparator bias
                                oleslope_seq (SystemVerilog): CMP in; PHI_RST PHI_MID PHI_IN PHI_REF out; code[7:0] valid ovf udf

The comparator's reference input is the summing node INN, not VCM. A supply edge that the Miller OTA passes to OUT also reaches INN through C_int, so it stays common mode at the comparator, and the OTA offset drops out of the threshold. S_rst1 and S_rst2 with S_mid form a T-switch, so the open reset switch facing INN has almost no voltage across it.

## Results

Every figure below comes from the transistor-level schematic, with junction areas and estimated wire loads, simulated by `make test` (`signoff run signoff/oleslope.toml`, which CI runs on every landing). No block is drawn yet, so no figure comes from an extracted layout, and the real-number model is not built. The last run ended `SIGNOFF OPEN`: every binding row on transistors is met, and the model, logic and flow rows stand open in `signoff/pending`.

| Row | Limit | Result | Where |
|---|---|---|---|
| conversion_typical | within 1 LSB | 0 LSB at 0.25, 0.5 and 0.75 of full scale | tt |
| conversion_corners | within 2 LSB | 0 LSB at all nine points | tt, ss_cold, ff_hot |
| conversion_mismatch | within 5 LSB | -3 to +4 LSB over 30 fixed-seed samples | tt, 0.25 of full scale |
| supply_ripple | within 1 LSB | 0 LSB at 0, 62.5, 125 and 187.5 ns | tt, ss_cold, ff_hot |
| reference_line | at most 3% | 0.94% to 1.34% (worst at ss_cold, -40 C) | each corner at -40, 27 and 125 C |
| startup | at least 1 uA | 2.86 to 5.66 uA | ramps of 1 us, 100 us and 10 ms, each corner |
| startup_release | at most 1% | below 2e-9 % | same |
| ota_gain | at least 60 dB | 70.1 to 77.1 dB over OUT of 0.35 to 1.1 V (worst at ff_hot, 0.35 V) | each corner |
| ota_phase_margin | at least 55 deg | 60.1 to 77.1 deg, integrate and reset loops (worst at ff_hot) | each corner |
| supply_current | at most 200 uA | 68.8 uA (54.2 uA at ss_cold, 98.1 uA at ff_hot, not judged) | tt, mid-scale |
| inl, inl_stretch, model_agreement | 1 LSB, 0.5 LSB, 1 LSB | not measured, the model is not built | |
| logic_bench, logic_reset | 0 | not measured, the logic testbench is not built | |
| flow_routing, flow_setup, flow_hold | 0, 0 ns, 0 ns | not measured, the flow script is not built | |

The project adds rows of its own from its design review:

| Row | Limit | Result | Where |
|---|---|---|---|
| supply_ripple_alignment | within 1 LSB | 0 LSB with the ripple at 375, 625 and 875 ns | each corner |
| supply_ripple_offset | within 1 LSB | 0 LSB with VIN 0.4 LSB below mid-scale | ss_cold |
| supply_ripple_edge_before_strobe | within 1 LSB | 0 LSB with each ripple edge ending 5 ns before a strobe | tt, ss_cold |
| ota_zero_left_half_plane | Rz gm2 at least 1 | 1.49 to 2.42 | each corner |
| ota_zero_beyond_gbw | 2.2 Rz gm1 at most 1 | 0.67 to 0.87 | each corner |

The ripple bench also prints the ripple's own share of OUT less INN at the first strobe after a ripple edge next to the crossing: at most 0.04 mV, and 0.32 mV where the edge ends 5 ns before the strobe, against 0.75 mV in the plan's budget.

Runs outside CI are recorded here with the command that made them:

`make range` converts one frame out of range, then one at mid-scale:

| First frame | Corner | First code | Next code |
|---|---|---|---|
| VIN 0.1 V below VCM | tt | 0 with `udf` | 128 |
| VIN 0.6 V above VCM | tt | 255 with `ovf` | 128 |
| VIN = 0 V | ss_cold | 0 with `udf` | 128 |

`make ripple-sweep` runs the ripple bench at every 62.5 ns of the 1 us ripple period, at tt, ss_cold and ff_hot, at mid-scale and with VIN 0.4 LSB below it. All 96 runs read a code shift of 0 LSB, and the ripple's own share of OUT less INN at the strobe lay between -0.14 and +0.10 mV.

### Plan budgets not met yet

These are the plan's budgets for the blocks, tighter than the specification, and none of them fails a row today.

| Budget | Plan | Now | Source |
|---|---|---|---|
| OTA sigma(Vos) | 0.8 mV | about 1.5 mV | hand estimate from the kit's matching constants, 40 um2 input pair |
| OTA gm2 / gm1 | at least 5 | 4.92 at ff_hot | rz bench |
| Reference line change | 1% | 1.34% at ss_cold, -40 C | reference bench |
| Comparator gate capacitance on INN | about 50 fF | 73 fF | comparator bench, cin_ff |
| Comparator sigma(Vos) | 1.5 mV | 1.27 mV from 16 samples, not yet confirmed | comparator bench at tt under a temporary 16-sample mismatch row that the configuration does not keep |

## Conversion frame

Every frame lasts 533 clocks (133.25 us). All logic changes on the rising clock edge and the comparator decides on the falling edge, holding its decision in an SR latch until the next falling edge.

| Frame clocks | Phase | Switches closed |
|---|---|---|
| 0 to 19 | RESET | S_rst1, S_rst2 |
| 20 to 275 | INTEGRATE | S_in, S_mid |
| 276 to 531 | DEINTEGRATE | S_ref, S_mid, until the first strobe that finds OUT above INN |
| after the trip | HOLD | S_mid |

The count is the number of DEINTEGRATE strobes that still find OUT below INN. The code register, `ovf` and `udf` are written at clock 0 of the next frame with a one-clock `valid` pulse. If all 256 strobes find OUT below INN, the code is 255 with `ovf`. If the last strobe of INTEGRATE has already tripped, VIN lies below VCM, and the code is 0 with `udf`. A low `en` returns the sequencer to RESET and keeps the last code.

## Ports

| Port | Dir | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, shared with the logic |
| VIN | in | VCM to VCM + 0.5 V. Source resistance at most 5 kOhm (0.2 LSB of gain error at code 192), because it adds to R_int during INTEGRATE only. Buffer a source above that. |
| VCM | in | 1.0 V common-mode reference |
| VREFN | in | 0.5 V reference, sinks the de-integration current (at most 110 nA) |
| clk | in | 4 MHz, 50% duty |
| rst_n, en | in | asynchronous reset (active low), convert continuously |
| code[7:0], valid, ovf, udf | out | result, one-clock strobe per frame, out-of-range flags |

## Simulation cost

One mid-scale conversion frame at tt costs 63 s of one core, within the plan's 90 s (the conversion bench's deck from `make test`, rerun alone with `.option acct` under `/usr/bin/time`). Three quarters of it (48 s of 64 s of analysis) goes to evaluating the transistor models. The frame takes 48,500 accepted time points, 91 a clock, with 11,200 more rejected and 3.6 Newton iterations each, because every clock edge moves the switches' gate inverters and every falling edge regenerates the comparator's latch. The integrator's slow ramps cost little. The benches run with a 10 ns maximum step and ngspice's default tolerances, which move no code boundary by 0.05 LSB (see the design note on the conversion time step). On a clean clone with an empty HOME, `.ci/run` took 813 s of wall time on 8 cores, against the plan's 30 minutes. Its spec check ran the rows' 87 simulations (39 conversions, 24 two-frame ripple runs and 24 short block runs) in 805 s.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45 with d_cosim and Icarus support, Icarus Verilog 13, GNU make and Tcl. `signoff` judges every row of the specification, and only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands on the list of open items in `signoff/pending`, which CI prints.

On a fresh machine of the project's kind, two commands do the whole set-up:

    make sim      # one mid-scale conversion at tt; prints code = 128
    make test     # builds, runs the measure tests, then signoff run signoff/oleslope.toml

`.ci/run` installs what is missing and calls `make test`.

## Files

| Path | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block: bias, OTA, core, comparator, switch, RC, and the unlisted top level `oleslope_analog` |
| `rtl/oleslope_seq.sv` | sequencer and counter |
| `sim/oleslope_seq_cosim.sv` | d_cosim wrapper with one input vector and one output vector |
| `benches/` | ngspice testbenches, with their measures in `.inc` files |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/cases/` | known-answer tests of the benches' measures |
| `tests/faults/` | planted faults |
| `doc/` | design review and design notes |

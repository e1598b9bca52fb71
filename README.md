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

## Results

RESULTS_TABLE

## Simulation cost

One conversion frame at tt costs about FRAME_CPU s of one core (FRAME_RUN). Of that, about three quarters goes to evaluating the transistor models: a frame takes about 90,000 accepted time points, 170 a clock, with 30% more rejected, and about four Newton iterations each, because every clock edge moves the switches' gate inverters and every falling edge regenerates the comparator's latch. The integrator's slow ramps cost little. The benches run with a 10 ns maximum step and ngspice's default tolerances, which move no code boundary by 0.05 LSB (see the design note on the conversion time step). CI's whole run took CI_WALL on 8 cores.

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

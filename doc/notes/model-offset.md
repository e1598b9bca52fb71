# Model offset at mid-scale

The first real-number model took the comparator's threshold from a slow ramp (0.05 mV a clock) and the reset charge from S_rst1 alone, opened between two held nodes. At tt it converted VIN 0.4 LSB above mid-scale to 128, while the transistors gave 129 (`signoff sim signoff/oleslope.toml model --corner tt`). Its offset was -0.04 LSB against the transistors' +0.12 LSB in the voltage on C_int, and the comparator's threshold on top of that.

A trace of OUT less INN through the transistors' frame showed three terms that the model left out:

- The current through R_int follows a step at X about 14 ns late at tt (23 ns at ss_cold), because the body's capacitance to substrate must charge first. DEINTEGRATE's ramp therefore starts late, and the crossing moves 0.056 LSB later at tt.
- The charge that RESET leaves on C_int is +75 uV at tt, not the -60 uV that S_rst1 alone injects. S_rst2, S_mid, the OTA and the comparator's latch reset all act on the same edge.
- The comparator's threshold depends on the ramp. On the DEINTEGRATE slope it is +0.094 mV at tt and +0.147 mV at ff_hot, where the slow ramp read about 0.

The model now takes each from a block run at the same corner. R_int is stepped from 1.25 V to VREFN in the RC run, and the late charge over the current step gives the delay, which the model applies at each switch change. A run of the whole analog part with VIN on VCM reads C_int two clocks after RESET ends. The comparator's threshold is bisected on a ramp at the corner's own de-integration slope, with the last strobes deciding low as in DEINTEGRATE. The model then gave the transistors' code at mid-scale and 0.4 LSB above it at all three corners (`signoff sim signoff/oleslope.toml model --corner tt,ss_cold,ff_hot`), and the project row model_agreement_above_mid holds that agreement.

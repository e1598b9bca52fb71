# Conversion time step

The comparator block's testbench showed latch decisions flipping at about 2 mV when ngspice ran with its default step, and a 50 ps maximum step cured it there. A whole frame at that step would cost far more than its CPU budget, so the whole-converter benches were checked instead. A mid-scale conversion at tt was run with VIN from 0.05 to 0.7 LSB above mid-scale, once with a 1 ns and once with a 10 ns maximum step. Both steps gave code 128 up to 0.2 LSB and 129 from 0.3 LSB on, so the threshold did not move at 0.1 LSB resolution. The preamplifier's gain of about 18 ahead of the latch keeps the latch's numerical error far below an LSB at the input. The conversion, ripple and range benches therefore run with a 10 ns maximum step, which cut the ngspice analysis time of one mid-scale frame at tt from 190 s to 142 s.

# Comparator latch decisions flipped by the transient time step

With ngspice's default maximum step, the latch alone decided wrongly at 2 mV and often repeated its previous decision, which first looked like state-dependent loading by the SR latch. Limiting the step to 50 ps made it decide correctly at 0.5 mV at its input. The latch resolves in under a nanosecond, so integration error at the strobe is larger than the input the latch is meant to see. The comparator testbench therefore sets a 50 ps maximum step. In the whole converter the preamplifier's gain ahead of the latch hides this error, and the conversion benches were checked at 1 ns and 10 ns steps instead (see the note on the conversion time step).

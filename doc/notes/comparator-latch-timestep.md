# Comparator latch decisions flipped by the transient time step

With ngspice's default maximum step, the latch alone decided wrongly at 2 mV and often repeated its previous decision, which first looked like state-dependent loading by the SR latch. Limiting the step to 50 ps made it decide correctly at 0.5 mV at its input. The latch resolves in under a nanosecond, so integration error at the strobe is larger than the input the latch is meant to see. Every comparator transient therefore sets a 50 ps maximum step, and a bench that includes the comparator must do the same or expect wrong decisions near the threshold.

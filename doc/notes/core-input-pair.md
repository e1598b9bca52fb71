# OTA input pair area against offset

The input pair is held to 40 um2 a side (W 20 um, L 2 um) so that the OTA puts about 100 fF on INN. By the kit's matching constants (5.46 mV um for nfet_01v8_lvt, 10.9 mV um for pfet_01v8_lvt) this gives an estimated sigma(Vos) of about 1.2 mV from the pair and 0.9 mV from the mirror load (gm3/gm1 of about 0.46), about 1.5 mV in all, against a budget of 0.8 mV. A longer load lowers the mirror pole into the loop's crossover and cost up to 6 degrees of phase margin at ff_hot in the trials, so it was not taken. The estimate is by hand and no mismatch run has been made yet.

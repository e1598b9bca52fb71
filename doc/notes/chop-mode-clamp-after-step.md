# Chop-mode clamps after a step of VIN

When exactly one frame of a pair is over or under range, chop mode moves the other frame's count by half the difference N_high - N_low of the last pair in which neither frame clamped. That difference is meant to be the chopped offset alone. It is also taken from a pair whose two frames saw different inputs, so after a step of VIN the step itself is remembered and carried into every clamped code that follows.

The logic bench met this while its held cases near full scale were written. With the model's chopped offset at 1.5 mV, a frame at count 0 was followed by VIN at the centre of count 254 with PHI_CHOP high, where the frame with PHI_CHOP low reads 256. The pair across the step had N_high - N_low = 254, so every later code read 254 - (254 - 127) = 127 while VIN stayed there and the low frame stayed over range. With zero offset neither frame clamps there and the codes read 254 from the second frame on.

The sequencer implements the rule as the plan gives it, and the logic bench checks it against the same rule computed in the bench. The held cases now follow a pair on one VIN a few codes further in, so the difference they carry is the offset's. A rule that keeps only differences that an offset can explain (a few counts at 8 bits), or that forgets the difference once a frame clamps after an unclamped frame far from it, would remove the stuck code. That is a change of the plan's pair rule and is not built.

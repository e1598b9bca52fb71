# Comparator input pair on standard-threshold devices

The plan's device choices put the comparator's input pair on nfet_01v8_lvt. An lvt pair of the gate area that INN can carry (about 50 fF) gives a threshold mismatch near the 1.5 mV budget on its own, so the pair was moved to nfet_01v8, whose threshold matches about 1.6 times better for the same area. Its higher threshold leaves the first-stage tail near 0.2 V at ss_cold with INN at 1.0 V, and the tails are mirrored from a wide weak-inversion diode to keep them saturated there. The comparator bench decides correctly at 0.5 mV in 1.4 ns at ss_cold, and 16 fixed-seed samples at tt, run through a temporary mismatch row on the comparator bench that the configuration does not keep, gave a sigma of 1.27 mV. This departs from the plan's device table and wants the same review as any change to the architecture.

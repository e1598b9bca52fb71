# Nulling resistor window read through nets

The rz bench read Rz, gm1 and gm2 from device names, which the extracted core does not keep. It now takes them from an AC run at 100 kHz on two followers of the core. With OUT held at AC ground, v(D2)/v(CZ) gives the branch time constant Rz Cc, and the short-circuit current over v(CZ) gives gm2 and the capacitance from OUT back to D2. The second follower's open-loop gain gives the unity-gain frequency.

That capacitance also holds the gate-drain capacitance of the output device XM6, about 0.17 pF beside the 1.27 pF of Cc when XM6 was one 80 um device. It carries current from D2 to OUT with no resistor in its path, so the zero lies in the left half-plane only if gm2 Rz Cc exceeds the whole capacitance, not Cc alone. The figure rz_gm2 counts it and dropped from 1.89 to 1.66 at tt and from 1.49 to 1.34 at ff_hot, still above 1. rz_gm1 is 2.2 Rz Cc times the measured unity-gain frequency, 0.76 at tt against 0.79 from the device gm (`signoff sim signoff/oleslope.toml rz --corner tt,ss_cold,ff_hot`, before and after the change).

# Input switch settling on the extracted core

With the input PMOS at the minimum 0.42 um the schematic core settled the pair's gates to 1% of a 10 mV step in 50 ns at ss_cold. On the extracted core the gate that rises took 64.5 ns, beyond the quarter clock of 62.5 ns, because the gate lines and their tracks add to the pair's gate capacitance. The gate that falls took 49.3 ns. The PMOS was widened to 0.5 um, which settles both gates within 56.9 ns on its own extraction. The NMOS stays at 0.42/0.15 um, since widening it adds channel charge of the same sign as the PMOS.

You can repeat the check with a short deck that holds INN at 1.01 V, INP and OUT at 1.0 V, and flips CHOP up or down once, then reads when each gate last crosses 1% of the step from its final value.

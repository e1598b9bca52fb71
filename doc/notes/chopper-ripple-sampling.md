# Chopper flips that follow a supply edge

With the 50 mV, 1 MHz square ripple started 495 ns after the first frame ends, a falling supply edge ends on every chopper flip, because the flips fall every 2 us on rising clock edges. The mid-scale code then moves by +10 LSB at tt and +11 LSB at ss_cold, and OUT less INN at the strobe next to the crossing is 12 to 13 mV below the clean frame's (`signoff sim signoff/oleslope.toml ripple --corner tt,ss_cold --samples 0 --at ripple_delay_ns=682.5,120,495,0`). The same run reads 0 LSB with the edge ending 62.5 ns (682.5) or 125 ns (120) before PHI_CZ ends, whose edges miss the flips by 187.5 and 125 ns, and 0 and -1 LSB with a rising edge starting on each flip (delay 0) at tt and ss_cold.

## Cause

The Miller OTA passes a supply step to OUT almost whole, and INN follows OUT through C_int until the loop pulls it back. In a loop deck of the core with C_int of 20 pF and X held at VCM, INN less VCM after a 50 mV falling edge is -30 mV as the edge ends, -41 mV 10 ns later, -25 mV at 25 ns, -7 mV at 50 ns, +1.9 mV at 100 ns and -0.07 mV at 200 ns. The input chopper hands each gate of the pair, with its charge, from one input to the other at a flip, so it acts as a capacitor of about 0.6 pF switched between INN and VCM. A flip inside that window takes a charge of a few fC out of C_int. The same loop deck reads 0.30 mV on C_int a flip (6 fC) when a falling supply edge ends on each flip, about 0.005 mV a flip when a rising edge starts on each flip, and no change without flips.

The charge scales with the pair's gate capacitance, which the cross-quad fixes, and with INN less VCM at the flip, which the supply sets. Input switches of 1 um instead of 5.5 um took it only from 0.30 to 0.21 mV a flip in the loop deck. A flip time after the clock edge does not escape it either, because a square ripple has an edge every 500 ns and some phase always ends an edge just before a flip. Chopping is kept, because it is what removes the OTA's offset, and the rows supply_ripple_chop_flip and supply_ripple_zeroing (whose 250 ns case ends every edge on a flip) stay open. The same charge, smaller, moves the code where a flip comes 120 ns after an edge: supply_ripple_alignment reads -2 LSB at ss_cold with the ripple at 375 ns, and stays open too. The locked supply_ripple row holds at its four phases, whose edges end 307 to 495 ns before a flip, with -1 LSB at ss_cold at 62.5 and 187.5 ns.

## Attempts

| Attempt | Design | Code shift, falling edge ending on each flip | Run |
|---|---|---|---|
| 1 | Input transmission gates with a 5.5 um PMOS | +10 LSB at tt, +11 LSB at ss_cold | ripple bench, delay 495 ns |
| 2 | Input transmission gates with a 1 um PMOS (schematic loop deck) | 0.21 mV a flip against 0.30 mV, about +7 LSB by scaling | loop deck with the ripple |
| 3 | Minimum input transmission gates with always-off PMOS junctions for the leakage balance (as built) | +6 LSB at tt, +4 LSB at ss_cold | ripple bench, delay 495 ns |
| 4 | As 3, with 7 fF neutralization capacitors from each gate line to the other side's drain (schematic loop deck) | 0.18 mV a flip, the same as without them | loop deck with the ripple |

The supply step must reach INN less strongly for the chopper to pass this row. That means a higher supply rejection at OUT in the tens of megahertz, for example Miller compensation through a cascode node, which changes the OTA's loop and its layout and is left open.

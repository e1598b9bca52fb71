# Chopper clock edges

The first chopper drove its switches from CHOP and from CHOPB, the output of a single inverter, so CHOPB crossed one inverter delay after CHOP. The two flips of a pair then saw their edges in a different order, and a pair of flips left -0.0063 fC on INN at ss_cold on the schematic (chop_charge bench, `signoff sim signoff/oleslope.toml chop_charge --corner ss_cold --samples 0 --schematic`). With an ideal complement in place of the inverter the same run gave +0.0007 fC, so the delay was the cause.

The switches now take CHOPT and CHOPB. CHOPT passes CHOP through a transmission gate of the inverter's size, which delays it by about as much as the inverter delays CHOPB, and the two cross together. On the schematic a pair of flips then leaves -0.0014 fC at tt, +0.0008 fC at ss_cold and +0.0007 fC at ff_hot.

# Open switch leakage at 1 V across

With 0.5 V across, an open unit leaks about 8 pA at ff_hot, mostly junction current. With 1.0 V across (VIN at 1.5 V against X at 0.5 V) the 0.35 um PMOS adds about 90 pA a unit of channel current through drain-induced barrier lowering, so an open S_in of two units passes about 180 pA. This is harmless as built, because the partner switch is closed whenever a slope runs and returns the current to its source through about 2 kOhm, which moves X by well under 1 uV. If a later change lets X float while a slope runs, lengthen the PMOS to 0.5 um, which brought the PMOS current to about 11 pA in a single-device run, at the cost of a proportionally higher PMOS resistance.

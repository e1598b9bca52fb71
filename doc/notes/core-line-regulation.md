# Core reference line change from the weak-inversion pair

The first beta multiplier drove the 4x device straight from the PMOS diode, and its line change over 1.62 to 1.98 V was 3.6% at 27 C and 4.4% at -40 C. The cause was the nfet_01v8_lvt pair, which runs near weak inversion with a gds/Id of about 0.1 /V, ten times that of the 8 um PMOS mirror, so the supply swing on its drain moved the current. Longer NMOS (L 4 to 16 um) and a swap to nfet_01v8 changed the figure by less than 0.5%. A cascode (XMC) now holds the drain of the 4x device, biased by a second diode (XMN1B) stacked on VN in the other branch, so the supply change lands on XMP2. The reference bench then gives 0.94% to 1.34% at every corner and temperature.

# Comparator residual offset with three preamplifier stages

With storage capacitors between the second and third stages and between the third stage and the latch, the gain ahead of the last storage was about 160. Eight fixed-seed samples at tt then read up to 76 uV after zeroing, a sigma of about 45 uV, and a larger latch input pair (8/1 for 4/0.5) did not change it. A fourth stage with its own storage pair divides the latch's offset by its gain as well. With the fourth stage at full cross-coupling, the same eight seeds read within 18 uV. The final circuit uses weaker cross-coupling in the third and fourth stages (see the note on recovery at ss_cold), which leaves a gain of about 400 at tt. Over the 30 fixed-seed samples of the comparator_zeroed_offset_mismatch row at tt the zeroed threshold reads -29 to +25 uV, with a sigma of 14 uV.

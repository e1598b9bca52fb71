# Ripple measure read OUT far from the crossing

The first ripple bench read OUT less INN at the first strobe after a ripple edge once DEINTEGRATE began, and printed -174 mV at tt. At that strobe OUT still sits the whole integration swing below INN, so the figure showed the ramp, not the ripple. The measure now takes the strobe at or after the ripple edge next to the mid-scale crossing (tick 404 of the frame) and subtracts the clean frame at the same frame phase, which leaves the ripple's own share (ripple_at_strobe_mv, at most 0.04 mV over the supply_ripple points in CI).

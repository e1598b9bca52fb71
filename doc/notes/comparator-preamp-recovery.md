# Comparator preamplifier recovery from a 0.65 V input

A single preamplifier stage with diode loads and a cross-coupled pair at 0.6 of their width gave a gain near 12, but a 0.65 V input drove the off side to VDD through the cross-coupled device. It took more than 120 ns to return, so the first strobe after the step decided wrongly at 0.5 mV. The preamplifier is now two stages, with plain diode loads in the first stage and a cross-coupled pair at half the diode width only in the small second stage, and it settles within about 100 ns of a 0.65 V step at every corner.

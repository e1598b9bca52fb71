# Comparator zero drift with the preamplifier driven hard

With the inputs tied during the hold, the stored zero of the balanced circuit does not move, because both nodes of a pair leak the same 8 pA at ff_hot. During a frame the input drives the preamplifier to one side for most of the time, and the two nodes of the first storage pair then sit about 0.6 V apart. The simulated junction leakage rises about 1 pA per volt (the simulator's minimum conductance across each junction), so the pair loses charge unequally. With 200 fF on every pair, a first reading from the voltages across the capacitors gave 1.5 mV over 517 us at ff_hot. Most of that was the division of each capacitor against the gate behind it, which changes as the node moves, so the drift testbench reads the latch-input difference with the inputs tied before and after the hold instead. On that reading the drift was 46 uV with 600 fF, 200 fF and 200 fF. The pairs are now 800 fF, 400 fF and 200 fF, sized by the gain ahead of each, and the drift reads 31 uV.

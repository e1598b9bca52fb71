# Comparator threshold and drift in the model

The model's comparator threshold is bisected on the corner's de-integration ramp, eight runs of 2.45 us. With the comparator's four gain stages and their storage capacitors a run at a 50 ps maximum step took about 36 s, so the bisection alone took about 5 minutes of one core and the model and logic benches each waited for it. At a 0.2 ns step the threshold at tt read +0.13701 mV, the same as at 50 ps, and the delay 1.08 ns against 1.089 ns, in 84 s (the logic bench's model_comparator deck rerun alone with each step). The comparator's own benches had shown the same agreement at 0.2 ns on the nominal bench and on two mismatch samples, so the bisection runs at 0.2 ns.

The drift was first taken by bisecting again after a hold of 512 clocks, on coarse steps with fine windows at the strobes, and the difference of two such runs. It cost about 5 minutes of one core on the comparator that stored no zero, read one bisection step (12.5 uV) at best, and failed at a 1 ns step, where the latch decided wrongly (-0.58 mV against +0.094 mV). The model now takes the drift from the comparator drift deck instead, which holds the zero for 517 us and refers the change at the latch inputs to the input through the gain ahead of them. It runs in the background beside the other block runs, about 2 minutes, and reads -0.037 mV over 517 us at tt with the preamplifier held at -300 mV (-71 uV/ms).

The first run of the drift deck inside the model bench stopped the bench, because ngspice printed "Warning: Dynamic gmin stepping failed" at the operating point and the bench's log check stops on any line with "failed". ngspice then tried true gmin stepping, which completed. The log check now passes that one warning, and still stops on a failed true gmin stepping, a failed source stepping or any error.

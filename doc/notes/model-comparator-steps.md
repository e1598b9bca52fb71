# Comparator drift run on coarse steps

The comparator's threshold is bisected on a ramp with a 50 ps maximum step, because the latch decides within a nanosecond. A run of 2.45 us costs about 20 s at that step, so a hold of a whole frame before the strobe (512 clocks) would cost about 20 minutes a run.

With a 1 ns step and nothing else, the latch decided wrongly and the threshold at tt read -0.58 mV against +0.094 mV at 50 ps. Breakpoints every 0.2 ns for 10 ns around each strobe of the ramp bring the step back to tens of picoseconds where the latch decides. The threshold then read between +0.030 and +0.094 mV, depending on where the windows lay, so the coarse runs are still not good enough for the threshold itself.

The drift is therefore taken as the difference of two coarse runs with the same windows, one with no hold and one with a hold of 512 clocks. Both step alike near the strobes, so their step error cancels in the difference. The threshold itself still comes from the 50 ps runs after four clocks of zeroing. At tt, with today's comparator that stores no zero, the coarse runs turned at +0.125 mV after both holds, so the drift read 0 (bisection step 12.5 uV over the hold, `signoff sim signoff/oleslope.toml model --corner tt --samples 0`). At ff_hot they turned at +0.178 and +0.191 mV, one bisection step apart, so the drift read 0.098 V/s (`signoff sim signoff/oleslope.toml model --corner ff_hot --samples 0`). One bisection step is the noise floor of the method. A first version of the drift run, on 10 ns steps with six bisection steps, also read one step (8 uV) at tt. The whole deck takes about 5 minutes of one core.

# Reset switch dead zone near 0.8 V

At ss_cold a single switch unit peaks at 12.6 kOhm with 0.82 V on its terminals, because the NMOS is nearly cut off there while the PMOS is only just turning on. S_rst2 therefore takes two units. Its figures at 0.35, 0.7 and 1.1 V read at most 2.6 kOhm at ss_cold and miss the peak, so the switch testbench also sweeps OUT from 0.35 to 1.1 V in 10 mV steps and prints the largest value as ron_rst2_max_kohm (6.35 kOhm at ss_cold). S_in is swept over VIN in the same way for ron_diff_kohm.

# Comparator recovery at ss_cold with four stages

The comparator testbench holds the input at -0.65 V and then gives +0.5 mV 124 ns before a strobe. With four stages that each had cross-coupled loads at half the diode width, the strobe at ss_cold found the latch inputs still at -0.58 V, and the high decision came one clock late. Each saturated stage releases only after the one ahead of it has recovered, and the second stage alone takes about 90 ns at ss_cold. The size of the first storage pair made no difference. In the third and fourth stages the cross-coupled devices are now a quarter of the diode width and each tail carries three units, so the latch inputs read +72 mV at that strobe. This costs gain, from about 900 to about 400 at tt.

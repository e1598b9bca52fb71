# Comparator first-stage loads and headroom at ss_cold

With pfet_01v8_lvt loads of w=4 l=8 the first stage output sat at 0.39 V at ss_cold, which starved the second stage and left it nearly off. Widening the loads to w=8 l=6 raises that node to about 0.59 V at ss_cold and still gives a first-stage gain of about 3. The tails are mirrored from a wide weak-inversion diode rather than from the IBIAS diode, because the 0.3 V overdrive of the IBIAS diode at ss_cold would push the first-stage tail (near 0.22 V) into triode.

# Comparator zeroing switches that leaked after a large input

The first zeroing switches were transmission gates, so that the PMOS junction leakage into each storage node would cancel the NMOS leakage out of it. After the 0.65 V input of the comparator testbench the stored zero had moved by 1.9 mV at the latch inputs, even at tt. The preamplifier drives one storage node of each pair to within 0.1 V of VDD, and the off pfet_01v8_lvt then sees its node as the source, with the gate only slightly above it. At ff_hot such a device passes about 1 nA once its node sits 0.25 V above VR. The switches are now a single nfet_01v8_lvt on every storage node, with its gate at VSS when open, so the nodes stay at least 0.8 V above the gate. The same nfet on both nodes of a pair keeps the junction leakage and the charge injection equal between the two sides.

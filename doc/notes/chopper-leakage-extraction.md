# Leakage fingers with both ends on one node

The first leakage fingers had their source and drain both on INN (twins on INP), two fingers of 4.7 um a side. The schematic core gave +8.63 pA into INN at ff_hot and the whole node +0.04 pA, but the extracted core gave +45.2 pA and the node +36.6 pA (`signoff sim signoff/oleslope.toml leakage --corner ff_hot --samples 0 --at chop=0,1`).

Magic's extraction lists the first device whose source and drain are one node with the pdiff area of the whole node as its source (as=5.6956 um2, which includes the input switches' PMOS junctions on INN), and every such device again with its own drain area. The second finger gets as=0. The netlist therefore carries about one and a half times the drawn junction area, and the input switches' junctions a second time. With the extracted fingers set back to their drawn areas in a copy of the run deck, the same run read +8.63 pA for the core, as on the schematic. On the schematic, each junction on INN adds about 1.4 pA at ff_hot per um of finger width.

Each finger now has its drain on INN and its source on INP, so that no device has both ends on one node, and Magic lists the drawn areas. The two inputs still carry the same junctions. With the gate on VDD the channel is about 1 V beyond cut-off and passes nothing between the inputs. Note that the kit's dummies with every terminal on one rail are extracted in the same way, which is harmless on a supply.

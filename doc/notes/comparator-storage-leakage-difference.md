# Comparator zero drift with a leakage difference between storage nodes

The kit gives the two nodes of a storage pair exactly the same junction and channel leakage, so the drift testbench could only see the part of the drift that comes from the nodes sitting at different voltages. On silicon the two zeroing switches differ. The drift testbench now places a replica of the zeroing switch at the chosen node's voltage and takes a tenth of its drain current out of that node as well, on the P nodes of all three pairs or on the N nodes (`leak_node` 1 or -1).

With the first pair at 0.8 pF, as first built, the drift over 517 us at ff_hot read -0.0741 and +0.0742 mV (hold at -300 mV with the N nodes leaking more, and at +300 mV with the P nodes), against 0.031 mV with no difference and a limit of 0.05 mV. Only about 22 of gain lies ahead of the first pair, so a difference there counts most. With the first pair at 2.4 pF (34.6 um squares) the same four runs read -0.0437, +0.0043, -0.0043 and +0.0437 mV, and the comparator's offset, step error, kickback and delay rows read the same as before at the three corners (`signoff sim signoff/oleslope.toml comparator_drift --corner ff_hot --at hold_mv=-300,300 --at leak_node=-1,1` and `comparator comparator_zero --corner tt,ss_cold,ff_hot` on a copy with the larger pair). A 1.6 pF pair was started and not finished, so the figure for it is not known.

The larger pair loads the second stage's outputs three times as much, so the preamplifier lags the de-integration ramp a little more. In CI's run of the whole converter the frame with PHI_CHOP high then read +1 LSB at 0.25, 0.5 and 0.75 of full scale at ss_cold, where it read 0 on the 0.8 pF pair, and the pair's code still read 0 at all three. The ripple bench read the same shifts at tt and ss_cold on both circuits, and the ripple's share at the strobe changed by less than 0.1 uV.

# Clock coupling onto the pair's gate lines

The first drawn chopper with matched clocks left +0.029 fC on INN a pair of flips at ss_cold, against +0.0008 fC on the schematic. The extraction showed G2 coupled 0.274 fF to CHOPT and 0.242 fF to CHOPB, while G1 coupled equally to both. A gate line that couples more to one clock than to the other is kicked at every flip while it is handed from one source to the other, and the kick ends on VCM at one flip and on INN at the other. In the extracted netlist at ss_cold a difference of 0.01 fF on G2 alone moved the result by -0.016 fC, and with all four couplings set equal the result was -0.0007 fC.

Moving the lanes and drawing the G2 half as the mirror image of the G1 half did not help, and the difference grew to 0.08 fF. Magic couples a metal2 line to the nearest metal2 line of another net with nothing between them, even several um away, and the clock tracks below and above the lanes had no metal2 between them and the lowest gate line. The supply tracks VDD_low and VSS_high now run the whole width of the chopper between the clock tracks and the lanes. The couplings of G1 and G2 to CHOPT and CHOPB then lie within 0.0017 fF of each other, and a pair of flips leaves -0.0020 fC at tt, -0.0024 fC at ss_cold and -0.0006 fC at ff_hot with the first output chopper (`signoff sim signoff/oleslope.toml chop_charge --corner tt,ss_cold,ff_hot --samples 0`).

The bench first summed i(VINN) over the saved points. That sum depends on the time step, because each flip moves about 0.4 fC through the clocks' coupling to INN and back at the next flip (0.012 fC with a 0.1 ns step against 0.059 fC with 0.5 ns, one layout at ss_cold). The charge is now integrated by the simulator on a 1 pF capacitor, which agreed with the sum at 0.1 ns within 0.0005 fC.

# Mid-scale code with the chopper running

One mid-scale conversion at tt reads 129 with the chopper running and 128 with the core's CHOP tied to VSS, both on the extracted core with schematic blocks (`signoff sim signoff/oleslope.toml conversion --corner tt --samples 0 --at vin_fs=0.5`, and the same deck with CHOP tied low). The error of +1 LSB is within the rows conversion_typical and conversion_corners, but the unchopped converter reads 128.

OUT less INN at the strobes of the two runs differs by a step at every flip and by nothing between flips. A flip up moves it by -0.0445 mV and a flip down by +0.009 mV, at every OUT level of INTEGRATE and DEINTEGRATE (-0.047 and +0.007 mV). On the 15 pF of C_int that is +0.67 fC and -0.14 fC into INN. The part that changes sign with the flip, about 0.40 fC, matches the clocks' coupling to INN and is taken back by the next flip. The rest, about +0.27 fC at every flip, adds up to 0.88 mV (0.64 LSB) by the trip at clock 404.

The charge comes from the core itself. A copy of the conversion deck cut at clock 50, with a 0 V ammeter in the core's INN lead and a 1 ns step, reads +0.93 fC into INN at a flip up and -0.12 fC at a flip down. Delaying the output chopper's clocks by about 10 ns behind the input chopper's, in the same copy, gave +0.80 and -0.09 fC, so the load's drains switching while the pair's gates change hands is not the main cause. The shift does not follow the OUT level either.

In the loop INN sits 0.079 mV above VCM in both states, and the pair's net depends strongly on that error. The chop_charge testbench at tt gives -0.008 fC a pair of flips with INN and VCM equal, and -0.136 fC with VCM 0.079 mV below INN (OUT held in both). Each flip hands the pair's gates and the charge that the pair holds at that input from one source to the other, which acts like a switched capacitor between INN and VCM. The testbench holds OUT, so it does not reproduce the loop's own response to the flip, and it gives the opposite sign. The remaining mechanism has not been pinned down, and the row chopper_charge does not cover it.

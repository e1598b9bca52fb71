# Mid-scale code with the chopper running

One mid-scale conversion at tt reads 129 with the chopper running and 128 with the core's CHOP tied to VSS, both on the extracted core with schematic blocks (`signoff sim signoff/oleslope.toml conversion --corner tt --samples 0 --at vin_fs=0.5`, and the same deck with CHOP tied low). The error of +1 LSB is within the rows conversion_typical and conversion_corners, but the unchopped converter reads 128.

OUT less INN at the strobes of the two runs differs by a step at every flip and by nothing between flips. A flip up moves it by -0.0445 mV and a flip down by +0.009 mV, at every OUT level of INTEGRATE and DEINTEGRATE (-0.047 and +0.007 mV). On the 15 pF of C_int that is +0.67 fC and -0.14 fC into INN. The part that changes sign with the flip, about 0.40 fC, matches the clocks' coupling to INN and is taken back by the next flip. The rest, about +0.27 fC at every flip, adds up to 0.88 mV (0.64 LSB) by the trip at clock 404.

The chop_charge testbench, with INN, VCM and OUT held, does not show that part (-0.004 fC a flip at tt). Its cause in the closed loop has not been found. It does not follow the OUT level, so the load's drain stepping between the diode voltage and STAGE1 is not the cause.

# R_int temperature coefficient and the full-scale swing

The second review's case S3 took the temperature coefficient of res_xhigh_po from the first term of the kit's formula only. The kit's resistor models give the body tc1 = -1.47e-3 - 5e-7 x rs per kelvin with rs = 2000 Ohm/sq, which is -2.47e-3, with tc2 = 2.7e-6 and tnom 25 C (the .model resbody line of res_xhigh_po). The body is a voltage-dependent resistor, so ngspice drops both terms and R_int reads its 25 C value at every temperature. On silicon R_int is 0.78 of that value at 125 C and 1.17 at -40 C.

RC therefore sets the swing on silicon lower at ff_hot than any simulation shows. A conversion at 0.98 of full scale at ff_hot takes OUT down to 0.544 V in simulation (the conversion bench's deck from `signoff sim signoff/oleslope.toml conversion --corner ff_hot --samples 0 --at vin_fs=0.98`, rerun with a measure of the lowest OUT after 10 us), and its 0.456 V swing grows to about 0.58 V at 0.78 of the resistance, so silicon reaches about 0.41 V.

The project row conversion_full_scale_hot converts 0.98 of full scale at ff_hot (0.12 LSB of error in the same run). It covers the swing down to 0.54 V. The last 0.13 V that silicon adds is covered by ota_gain, which holds the OTA's gain at OUT of 0.35 V at every corner (70.1 dB at ff_hot), and is not yet covered by any conversion. The real-number model will carry the coefficient, so its conversions will reach the silicon swing.

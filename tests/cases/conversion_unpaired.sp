conversion measures when the second code is not paired
* expect code 128 0.001
* expect-fail pair_code
* expect-fail pair_error_lsb
.param vin_fs=0.5
.param frame_end=20u
Vdd vdd 0 1.8
Rload vdd 0 18k
Vvalid valid 0 pwl(0 0 10u 0 10.001u 1 10.25u 1 10.251u 0 30u 0 30.001u 1 30.25u 1 30.251u 0)
Vpaired paired 0 0
Vcode code_in 0 pwl(0 0 10u 0 10.001u 128 30u 128 30.001u 129)
Vown own_in 0 pwl(0 0 10u 0 10.001u 128 30u 128 30.001u 129)
Vovf ovf 0 0
Vudf udf 0 0
.include code_bits.inc
.include own_bits.inc
.tran 10n 35u
.include ../../benches/conversion.inc
.end

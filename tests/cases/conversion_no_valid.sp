conversion measures with no valid pulse
* expect-fail code
* expect-fail code_error_lsb
.param vin_fs=0.5
.param frame_end=20u
Vdd vdd 0 1.8
Rload vdd 0 18k
Vvalid valid 0 0
Vovf ovf 0 0
Vudf udf 0 0
Vcode7 code7 0 1
Vcode6 code6 0 0
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Vpaired paired 0 0
Vown own_in 0 0
.include own_bits.inc
.tran 10n 25u
.include ../../benches/conversion.inc
.end

conversion measures with a code bit missing
* expect-fail code
* expect-fail code_error_lsb
.param vin_fs=0.75
.param frame_end=20u

* 18k from 1.8 V draws 100 uA; the 1 mA after the frame must not count
Vdd vdd 0 1.8
Rload vdd 0 18k
Ilate vdd 0 pwl(0 0 20.01u 0 20.02u 1m)

Vvalid valid 0 pwl(0 0 10u 0 10.001u 1 10.25u 1 10.251u 0)
Vovf ovf 0 0
Vudf udf 0 1
Vcode7 code7 0 pwl(0 0 10u 0 10.001u 1)
Vcode6 code6 0 0
Vcode5 code5 0 pwl(0 0 10u 0 10.001u 1)
Vcode4 code4 0 pwl(0 1 10u 1 10.001u 1)
Vcode2 code2 0 pwl(0 0 10u 0 10.001u 1)
Vcode1 code1 0 pwl(0 1 10u 1 10.001u 0)
Vcode0 code0 0 0

Vpaired paired 0 0
Vown own_in 0 0
.include own_bits.inc
.tran 10n 25u
.include ../../benches/conversion.inc
.end

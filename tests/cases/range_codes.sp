out-of-range measures on known codes
* expect code_first 255 0.001
* expect over_first 1 0.001
* expect under_first 0 0.001
* expect code 130 0.001
* expect code_error_lsb 2 0.001
.param vin_fs=0.5

* 255 with ovf in the first frame, then 130, which reads 65 with its bits reversed
Vvalid valid 0 pulse(0 1 10u 1n 1n 248n 10u)
Vovf ovf 0 pwl(0 1 20u 1 20.001u 0)
Vudf udf 0 0
Vcode7 code7 0 1
Vcode6 code6 0 pwl(0 1 20u 1 20.001u 0)
Vcode5 code5 0 pwl(0 1 20u 1 20.001u 0)
Vcode4 code4 0 pwl(0 1 20u 1 20.001u 0)
Vcode3 code3 0 pwl(0 1 20u 1 20.001u 0)
Vcode2 code2 0 pwl(0 1 20u 1 20.001u 0)
Vcode1 code1 0 1
Vcode0 code0 0 pwl(0 1 20u 1 20.001u 0)

.tran 10n 25u
.include ../../benches/range.inc
.end

ripple measures on known codes
* expect code_clean 128 0.001
* expect code_ripple 126 0.001
* expect-each code_shift_lsb -2
* expect out_less_inn_clean_mv 3.75 0.01
* expect out_less_inn_mv 17.5 0.01
* expect ripple_at_strobe_mv 13.75 0.01
.param vdd=1.8 vin_fs=0.5 ripple_delay_ns=187.5
.param tclk=250n frame=10u frame_end=10u

* code 128 in the clean frame, then 126 as valid rises again
Vvalid valid 0 pulse(0 1 10u 1n 1n 248n 10u)
Vcode7 code7 0 pwl(0 1 20u 1 20.001u 0)
Vcode6 code6 0 pwl(0 0 20u 0 20.001u 1)
Vcode5 code5 0 pwl(0 0 20u 0 20.001u 1)
Vcode4 code4 0 pwl(0 0 20u 0 20.001u 1)
Vcode3 code3 0 pwl(0 0 20u 0 20.001u 1)
Vcode2 code2 0 pwl(0 0 20u 0 20.001u 1)
Vcode1 code1 0 pwl(0 0 20u 0 20.001u 1)
Vcode0 code0 0 0

* The strobe at tick 405 reads 3.75 mV in the clean frame and 17.5 mV a frame later.
.subckt adc_nodes
Vout out 0 pwl(0 1.0 101u 1.0 102u 1.010 111u 1.010 112u 1.030)
Vinn inn 0 1.0
.ends adc_nodes
Xadc adc_nodes

.tran 10n 115u
.include ../../benches/ripple.inc
.end

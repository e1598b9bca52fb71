ripple measures on known codes
* expect code_clean 128 0.001
* expect code_ripple1 127 0.001
* expect code_ripple4 126 0.001
* expect out_less_inn_mv 3.75 0.01
.param vdd=1.8 vin_fs=0.5 ripple_delay_ns=187.5
.param tclk=250n frame=10u frame_end=10u

* codes 128, 127, 128, 130 and 126, each set as valid rises
Vvalid valid 0 pulse(0 1 10u 1n 1n 248n 10u)
Vcode7 code7 0 pwl(0 1 20u 1 20.001u 0 30u 0 30.001u 1 50u 1 50.001u 0)
Vcode6 code6 0 pwl(0 0 20u 0 20.001u 1 30u 1 30.001u 0 50u 0 50.001u 1)
Vcode5 code5 0 pwl(0 0 20u 0 20.001u 1 30u 1 30.001u 0 50u 0 50.001u 1)
Vcode4 code4 0 pwl(0 0 20u 0 20.001u 1 30u 1 30.001u 0 50u 0 50.001u 1)
Vcode3 code3 0 pwl(0 0 20u 0 20.001u 1 30u 1 30.001u 0 50u 0 50.001u 1)
Vcode2 code2 0 pwl(0 0 20u 0 20.001u 1 30u 1 30.001u 0 50u 0 50.001u 1)
Vcode1 code1 0 pwl(0 0 20u 0 20.001u 1 30u 1 30.001u 0 40u 0 40.001u 1)
Vcode0 code0 0 pwl(0 0 20u 0 20.001u 1 30u 1 30.001u 0)

* OUT rises 10 mV/us past 79 us, so the strobe at 79.375 us reads 3.75 mV
.subckt adc_nodes
Vout out 0 pwl(0 1.0 79u 1.0 80u 1.010)
Vinn inn 0 1.0
.ends adc_nodes
Xadc adc_nodes

.tran 10n 85u
.include ../../benches/ripple.inc
.end

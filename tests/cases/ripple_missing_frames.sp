ripple measures when the run ends after the clean frame
* expect code_clean 128 0.001
* expect-fail code_ripple
* expect-fail code_shift_lsb
.param vdd=1.8 vin_fs=0.5 ripple_delay_ns=0
.param tclk=250n frame=10u frame_end=10u
Vvalid valid 0 pulse(0 1 10u 1n 1n 248n 10u)
Vcode7 code7 0 1
Vcode6 code6 0 0
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
.subckt adc_nodes
Vout out 0 1.0
Vinn inn 0 1.0
.ends adc_nodes
Xadc adc_nodes
.tran 10n 15u
.include ../../benches/ripple.inc
.end

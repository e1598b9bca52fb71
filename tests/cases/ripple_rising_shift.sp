ripple measures on a code that rises
* expect-each code_shift_lsb 2
.param vdd=1.8 vin_fs=0.5 ripple_delay_ns=62.5
.param tclk=250n frame=10u frame_end=10u

* code 127 in the clean frame, then 129
Vvalid valid 0 pulse(0 1 10u 1n 1n 248n 10u)
Vcode7 code7 0 pwl(0 0 20u 0 20.001u 1)
Vcode6 code6 0 pwl(0 1 20u 1 20.001u 0)
Vcode5 code5 0 pwl(0 1 20u 1 20.001u 0)
Vcode4 code4 0 pwl(0 1 20u 1 20.001u 0)
Vcode3 code3 0 pwl(0 1 20u 1 20.001u 0)
Vcode2 code2 0 pwl(0 1 20u 1 20.001u 0)
Vcode1 code1 0 pwl(0 1 20u 1 20.001u 0)
Vcode0 code0 0 1
.subckt adc_nodes
Vout out 0 1.0
Vinn inn 0 1.0
.ends adc_nodes
Xadc adc_nodes
.tran 10n 115u
.include ../../benches/ripple.inc
.end

ripple measures where the last pair's code shifts furthest
* expect frame_shift_lsb 1 0.001
* expect pair_shift_6_lsb -2 0.001
* expect pair_shift_lsb -2 0.001
* expect-each code_shift_lsb -2
.param vdd=1.8 vin_fs=0.5 ripple_delay_ns=0
.param tclk=250n frame=10u frame_end=10u

* own counts 130 but 131 in the fifth frame, pair codes 130 and then 128 in the sixth
Vvalid valid 0 pulse(0 1 10u 1n 1n 248n 10u)
Vpaired paired 0 pwl(0 0 20u 0 20.001u 1)
Vown own_in 0 pwl(0 0 10u 0 10.001u 130 50u 130 50.001u 131 60u 131 60.001u 130)
Vcode code_in 0 pwl(0 0 10u 0 10.001u 130 60u 130 60.001u 128)
.include code_bits.inc
.include own_bits.inc
.subckt adc_nodes
Vout out 0 1.0
Vinn inn 0 1.0
.ends adc_nodes
Xadc adc_nodes
.tran 10n 165u
.include ../../benches/ripple.inc
.end

ripple measures when no code is paired
* expect shift_high_lsb 0 0.001
* expect shift_low_lsb 0 0.001
* expect-fail pair_clean
* expect-fail code_shift_lsb
.param vdd=1.8 vin_fs=0.5 ripple_delay_ns=0
.param tclk=250n frame=10u frame_end=10u
Vvalid valid 0 pulse(0 1 10u 1n 1n 248n 10u)
Vpaired paired 0 0
Vown own_in 0 pwl(0 0 10u 0 10.001u 128)
Vcode code_in 0 pwl(0 0 10u 0 10.001u 128)
.include code_bits.inc
.include own_bits.inc
.subckt adc_nodes
Vout out 0 1.0
Vinn inn 0 1.0
.ends adc_nodes
Xadc adc_nodes
.tran 10n 65u
.include ../../benches/ripple.inc
.end

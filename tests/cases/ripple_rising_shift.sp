ripple measures where the last low frame shifts furthest
* expect shift_high_lsb 1 0.001
* expect shift_low_lsb -2 0.001
* expect pair_shift_lsb 0 0.001
* expect-each code_shift_lsb -2
* expect at_strobe_high_mv 1.25 0.01
* expect at_strobe_low_mv -12 0.01
* expect ripple_at_strobe_mv -12 0.01
.param vdd=1.8 vin_fs=0.5 ripple_delay_ns=187.5
.param tclk=250n frame=10u frame_end=10u

* own counts 127, 129, 128, 129, 127 and 127, every pair code 128
Vvalid valid 0 pulse(0 1 10u 1n 1n 248n 10u)
Vpaired paired 0 pwl(0 0 20u 0 20.001u 1)
Vown own_in 0 pwl(0 0 10u 0 10.001u 127 20u 127 20.001u 129 30u 129 30.001u 128 40u 128 40.001u 129
+ 50u 129 50.001u 127)
Vcode code_in 0 pwl(0 0 10u 0 10.001u 127 20u 127 20.001u 128)
.include code_bits.inc
.include own_bits.inc

* rippled strobes at 5, 3, 3.75 and -10 mV against 3.75 and 2 mV clean
.subckt adc_nodes
Vout out 0 pwl(0 1.0 101.1u 1.0 101.2u 1.00375 102u 1.00375 102.1u 1.0 111.4u 1.0 111.5u 1.002 112.3u 1.002
+ 112.4u 1.0 121.1u 1.0 121.2u 1.005 121.6u 1.005 121.7u 1.0 131.8u 1.0 131.9u 1.003 132.3u 1.003
+ 132.4u 1.0 141.6u 1.0 141.7u 1.00375 142u 1.00375 142.1u 1.0 151.4u 1.0 151.5u 0.990 151.8u 0.990 151.9u 1.0)
Vinn inn 0 1.0
.ends adc_nodes
Xadc adc_nodes

.tran 10n 165u
.include ../../benches/ripple.inc
.end

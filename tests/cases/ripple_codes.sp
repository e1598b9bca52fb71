ripple measures on known counts
* expect clean_high 128 0.001
* expect clean_low 127 0.001
* expect shift_3_lsb -2 0.001
* expect shift_4_lsb 1 0.001
* expect shift_5_lsb 1 0.001
* expect shift_6_lsb 0 0.001
* expect shift_high_lsb -2 0.001
* expect shift_low_lsb 1 0.001
* expect pair_clean 127 0.001
* expect pair_shift_4_lsb 0 0.001
* expect pair_shift_5_lsb 1 0.001
* expect pair_shift_6_lsb 0 0.001
* expect pair_shift_lsb 1 0.001
* expect-each code_shift_lsb -2
* expect at_strobe_3_mv 13.75 0.01
* expect at_strobe_4_mv -12 0.01
* expect at_strobe_5_mv 1.25 0.01
* expect at_strobe_6_mv -1 0.01
* expect ripple_at_strobe_mv 13.75 0.01
.param vdd=1.8 vin_fs=0.5 ripple_delay_ns=187.5
.param tclk=250n frame=10u frame_end=10u

* own counts 128, 127, 126, 128, 129 and 127; the first code alone, the rest paired
Vvalid valid 0 pulse(0 1 10u 1n 1n 248n 10u)
Vpaired paired 0 pwl(0 0 20u 0 20.001u 1)
Vown own_in 0 pwl(0 0 10u 0 10.001u 128 20u 128 20.001u 127 30u 127 30.001u 126 40u 126 40.001u 128
+ 50u 128 50.001u 129 60u 129 60.001u 127)
Vcode code_in 0 pwl(0 0 10u 0 10.001u 128 20u 128 20.001u 127 30u 127 30.001u 126 40u 126 40.001u 127
+ 50u 127 50.001u 128 60u 128 60.001u 127)
.include code_bits.inc
.include own_bits.inc

* The clean frames read 3.75 mV (PHI_CHOP high) and 2 mV (low) at their strobes, and the
* rippled frames 17.5, -10, 5 and 1 mV at theirs (ticks 405, 408, 407 and 406).
.subckt adc_nodes
Vout out 0 pwl(0 1.0 101.1u 1.0 101.2u 1.00375 102u 1.00375 102.1u 1.0 111.4u 1.0 111.5u 1.002 112.3u 1.002
+ 112.4u 1.0 121.1u 1.0 121.2u 1.0175 121.6u 1.0175 121.7u 1.0 131.8u 1.0 131.9u 0.990 132.3u 0.990
+ 132.4u 1.0 141.6u 1.0 141.7u 1.005 142u 1.005 142.1u 1.0 151.4u 1.0 151.5u 1.001 151.8u 1.001 151.9u 1.0)
Vinn inn 0 1.0
.ends adc_nodes
Xadc adc_nodes

.tran 10n 165u
.include ../../benches/ripple.inc
.end

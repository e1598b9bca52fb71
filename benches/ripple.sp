oleslope supply ripple bench
.include ../analog/oleslope_analog.spice

.param vin_fs=0.5
.param ripple_delay_ns=125
.param vcm=1.0 vrefn=0.5
.param tclk=250n
.param frame={533*tclk}
.param frame_end={0.25u + 532*tclk}

* supply with a 50 mV square in the second frame
* The ripple period is four clocks, so a delay of one clock more meets the
* strobes at another alignment, as the next frame would on silicon.
Vdd vdd_clean 0 {vdd}
Vripple vdd vdd_clean pulse(0 50m {frame_end + ripple_delay_ns*1n} 5n 5n 495n 1u)

* references, each through 1 kOhm
Vvin vin_source 0 {vcm + vin_fs*(vcm - vrefn)}
Rvin vin_source vin 1k
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 1k
Vvrefn vrefn_source 0 {vrefn}
Rvrefn vrefn_source vrefn 1k

* clock through 50 Ohm with 1 ns edges, first rising edge at 0.25 us
Vclk clk_source 0 pulse(0 {vdd} 0.25u 1n 1n 124n {tclk})
Rclk clk_source clk 50
Vrst rst_n 0 pwl(0 0 0.1u 0 0.101u {vdd})
Ven en 0 {vdd}

* sequencer through d_cosim
Aadc [clk rst_n en cmp] [d_clk d_rst_n d_en d_cmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
Aseq [d_clk d_rst_n d_en d_cmp] [d_phi_rst d_phi_mid d_phi_in d_phi_ref d_valid d_ovf d_udf
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=300p
Adrive [d_phi_rst d_phi_mid d_phi_in d_phi_ref] [phi_rst phi_mid phi_in phi_ref] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
Aread [d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [valid code7 code6 code5 code4 code3 code2 code1 code0] unit_out
.model unit_out dac_bridge out_low=0 out_high=1 t_rise=200p t_fall=200p

Xadc vdd 0 vin vcm vrefn clk phi_rst phi_mid phi_in phi_ref cmp oleslope_analog

.tran 10n {frame_end + frame + 0.3u}
.save v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vdd) v(xadc.out) v(xadc.inn) v(cmp) v(clk)

.include ripple.inc
.end

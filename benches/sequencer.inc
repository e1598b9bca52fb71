* clock, reset and sequencer for the whole-converter benches

* clock through 50 Ohm with 1 ns edges, first rising edge at 0.25 us
Vclk clk_source 0 pulse(0 {vdd} 0.25u 1n 1n 124n {tclk})
Rclk clk_source clk 50
Vrst rst_n 0 pwl(0 0 0.1u 0 0.101u {vdd})
Ven en 0 {vdd}
Vchop chop 0 {chop_mode*vdd}

* sequencer through d_cosim, bridges as the logic boundary
Aadc [clk rst_n en chop cmp] [d_clk d_rst_n d_en d_chop d_cmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
Aseq [d_clk d_rst_n d_en d_chop d_cmp] [d_phi_rst d_phi_mid d_phi_in d_phi_ref d_phi_cz d_phi_stb d_phi_chop
+ d_valid d_ovf d_udf d_paired d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_own9 d_own8 d_own7 d_own6 d_own5 d_own4 d_own3 d_own2 d_own1 d_own0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=300p
Adrive [d_phi_rst d_phi_mid d_phi_in d_phi_ref d_phi_cz d_phi_stb d_phi_chop]
+ [phi_rst phi_mid phi_in phi_ref phi_cz phi_stb phi_chop] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* result bits as 0 or 1 V for the measures
Aread [d_valid d_ovf d_udf d_paired d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_own9 d_own8 d_own7 d_own6 d_own5 d_own4 d_own3 d_own2 d_own1 d_own0]
+ [valid ovf udf paired code7 code6 code5 code4 code3 code2 code1 code0
+ own9 own8 own7 own6 own5 own4 own3 own2 own1 own0] unit_out
.model unit_out dac_bridge out_low=0 out_high=1 t_rise=200p t_fall=200p

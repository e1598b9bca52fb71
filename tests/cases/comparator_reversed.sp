comparator measures on a stand-in whose larger kick and step error come first
* The bench steps at most 0.2 ns, which reads each delay up to 0.2 ns long.
* expect-each delay_ns 3.1 3.1 within 0.25
* expect kick_high_fc 2.695 0.06
* expect kick_low_fc 0.905 0.06
* expect kickback_fc 2.695 0.06
* expect rail_error_mv 10 0.1
* expect idd_ua 24 0.05
* expect cin_ff 71.5 0.1
* expect cin_common_ff 51.5 0.1
* expect step_error_mv 0.25 0.07
* expect offset_mv 0.3 0.04

* stand-in with a 0.3 mV offset that moves 4 mV/V as VDD rises and 10 mV/V as it falls,
* and couples the inverse of OUT into INN
.subckt oleslope_comparator VDD VSS INP INN CLK IBIAS CZ STB OUT
Rbias IBIAS VSS 250k
Rload VDD VSS 75k
Cground INN VSS 50f
Cinp INN INP 20f
Cclk CLK INN 1f
Binverse outb VSS V = 1.79 - v(OUT)
Cout outb INN 0.5f
Bdecide decide 0 V = v(INP) - v(INN) - 0.3m - 0.004*max(v(VDD) - 1.8, 0) - 0.01*min(v(VDD) - 1.8, 0)
Aclock [CLK] [clock] clock_in
.model clock_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
Asign [decide] [sign] sign_in
.model sign_in adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12
Ainvert clock strobe inverter
.model inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
Aflop sign strobe null null held null flop
.model flop d_dff clk_delay=3n set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
Adrive [held] [OUT] drive
* The high rail sits 10 mV below VDD, so the rail measure has a known answer.
.model drive dac_bridge out_low=0 out_high=1.79 t_rise=0.2n t_fall=0.2n
.ends oleslope_comparator

.include core_standin.inc
.include ../../benches/comparator_fixture.inc
.include ../../benches/comparator.inc
.end

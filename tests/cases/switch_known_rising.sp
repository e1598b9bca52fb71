switch measures on stand-ins whose S_in resistance rises with VIN
* expect-each ron_in_kohm 1.0 1.5 2.0 within 0.001
* expect ron_ref_kohm 1.2 0.001
* expect-each ron_rst_kohm 3.0 1.0 5.7531 3.7778 within 0.001
* expect ron_mid_kohm 2.5 0.001
* expect-each leak_pa 50 25 within 0.01
* expect leak_inn_pa 0 0.01
* expect ron_diff_kohm 0.8 0.001
* expect ron_in_max_kohm 2.0 0.001
* expect ron_rst2_max_kohm 6.0 0.01
* expect cinn_ff 3.0 0.01
* expect qinj_fc -1.8 0.01
.param vdd=1.8

* S_in: 1 kOhm at 1.0 V rising to 2 kOhm at 1.5 V, 10 GOhm open
.subckt s_in VDD VSS A B ON
Bswitch A B I = v(A,B) * (v(ON) > 0.9 ? 1/(1k + 2k*(v(A) - 1.0)) : 1/10g)
.ends s_in

* S_rst2: 1 kOhm at 0.35 V with a 6 kOhm peak at 0.8 V
.subckt s_rst2 VDD VSS A B ON
Bswitch A B I = v(A,B) * (v(ON) > 0.9 ? 1/(1k + 5k*(1 - ((v(A) - 0.8)/0.45)^2)) : 1/10g)
.ends s_rst2

.include switch_standins.inc
.include ../../benches/switch_fixture.inc
.include ../../benches/switch.inc
.end

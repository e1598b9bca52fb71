switch measures with the S_rst2 use missing
.param vdd=1.8
* expect-fail ron_rst2_max_kohm

* S_in: 1 kOhm at 1.0 V rising to 2 kOhm at 1.5 V, 10 GOhm open
.subckt s_in VDD VSS A B ON
Bswitch A B I = v(A,B) * (v(ON) > 0.9 ? 1/(1k + 2k*(v(A) - 1.0)) : 1/10g)
.ends s_in

.include switch_standins.inc
.include ../../benches/switch_fixture.inc
.include ../../benches/switch.inc
.end

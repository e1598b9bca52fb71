* stand-ins for the switch uses whose behaviour the switch measure tests share

* S_ref: 1.2 kOhm, 20 GOhm open
.subckt s_ref VDD VSS A B ON
Bswitch A B I = v(A,B) * (v(ON) > 0.9 ? 1/1.2k : 1/20g)
.ends s_ref

* S_rst1: 3 kOhm, 2 fF on A, and 1 fF from ON to A that injects 1.8 fC out of A
.subckt s_rst1 VDD VSS A B ON
Bswitch A B I = v(A,B) * (v(ON) > 0.9 ? 1/3k : 1/10g)
Cjunction A VSS 2f
Cgate ON A 1f
.ends s_rst1

* S_mid: 2.5 kOhm
.subckt s_mid VDD VSS A B ON
Bswitch A B I = v(A,B) * (v(ON) > 0.9 ? 1/2.5k : 1/10g)
.ends s_mid

* switch uses as oleslope_analog repeats the unit
.subckt s_in VDD VSS A B ON
X1 VDD VSS A B ON oleslope_switch
X2 VDD VSS A B ON oleslope_switch
.ends s_in

.subckt s_ref VDD VSS A B ON
X1 VDD VSS A B ON oleslope_switch
.ends s_ref

.subckt s_rst1 VDD VSS A B ON
X1 VDD VSS A B ON oleslope_switch
.ends s_rst1

.subckt s_rst2 VDD VSS A B ON
X1 VDD VSS A B ON oleslope_switch
X2 VDD VSS A B ON oleslope_switch
.ends s_rst2

.subckt s_mid VDD VSS A B ON
X1 VDD VSS A B ON oleslope_switch
.ends s_mid

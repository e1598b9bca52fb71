* switch bench sources and instances
.param dv=1m
.param vcm=1.0 vrefn=0.5

Vdd vdd 0 {vdd}
Voff off 0 0

* hold dv across each closed use at its own voltage
Vin1 in1 0 1.0
Vx1 x1 0 {1.0 - dv}
Xin1 vdd 0 in1 x1 vdd s_in
Vin2 in2 0 1.25
Vx2 x2 0 {1.25 - dv}
Xin2 vdd 0 in2 x2 vdd s_in
Vin3 in3 0 1.5
Vx3 x3 0 {1.5 - dv}
Xin3 vdd 0 in3 x3 vdd s_in
Vref ref 0 {vrefn}
Vxr xr 0 {vrefn - dv}
Xref vdd 0 ref xr vdd s_ref
Vinn1 inn1 0 {vcm}
Vm1 m1 0 {vcm - dv}
Xrst1 vdd 0 inn1 m1 vdd s_rst1
Vout1 out1 0 0.35
Vm2 m2 0 {0.35 - dv}
Xrst2a vdd 0 out1 m2 vdd s_rst2
Vout2 out2 0 0.7
Vm3 m3 0 {0.7 - dv}
Xrst2b vdd 0 out2 m3 vdd s_rst2
Vout3 out3 0 1.1
Vm4 m4 0 {1.1 - dv}
Xrst2c vdd 0 out3 m4 vdd s_rst2
Vmid mid 0 {vcm}
Vmidb midb 0 {vcm - dv}
Xmid vdd 0 mid midb vdd s_mid

* sweep S_in and S_rst2 over their ranges with dv held by a source in the loop
Vgrid ing 0 1.0
Vdg ing xg {dv}
Xgrid vdd 0 ing xg vdd s_in
Vgrid2 outg 0 0.35
Vdg2 outg mg {dv}
Xgrid2 vdd 0 outg mg vdd s_rst2

* open S_in and S_ref with 0.5 V across, X on the B side
Vinl inl 0 1.0
Vxl xl 0 {vrefn}
Xinl vdd 0 inl xl off s_in
Vrefl refl 0 {vrefn}
Vxrl xrl 0 1.0
Xrefl vdd 0 refl xrl off s_ref

* open S_rst1 on INN with M held at VCM
Vinnl innl 0 dc {vcm} ac 1
Vml ml 0 {vcm}
Xrstl vdd 0 innl ml off s_rst1

* open S_rst1 between two held nodes with a 200 ps logic edge
Von onq 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
Vinnq innq 0 {vcm}
Vmq mq 0 {vcm}
Xrstq vdd 0 innq mq onq s_rst1


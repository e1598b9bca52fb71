oleslope switch bench
.include ../analog/oleslope_switch.spice

.param dv=1m
.param vcm=1.0 vrefn=0.5

* build each use from repeated units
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

.control
set num_threads=1

* measure on resistance at the operating point
echo "switch: operating point"
op
let ron_in1 = (v(in1) - v(x1))/i(Vx1)/1e3
let ron_in2 = (v(in2) - v(x2))/i(Vx2)/1e3
let ron_in3 = (v(in3) - v(x3))/i(Vx3)/1e3
let ron_ref = (v(ref) - v(xr))/i(Vxr)/1e3
echo "ron_in_kohm = $&ron_in1"
echo "ron_in_kohm = $&ron_in2"
echo "ron_in_kohm = $&ron_in3"
echo "ron_ref_kohm = $&ron_ref"
let ron_rst1 = (v(inn1) - v(m1))/i(Vm1)/1e3
let ron_rst2a = (v(out1) - v(m2))/i(Vm2)/1e3
let ron_rst2b = (v(out2) - v(m3))/i(Vm3)/1e3
let ron_rst2c = (v(out3) - v(m4))/i(Vm4)/1e3
let ron_mid = (v(mid) - v(midb))/i(Vmidb)/1e3
echo "ron_rst_kohm = $&ron_rst1"
echo "ron_rst_kohm = $&ron_rst2a"
echo "ron_rst_kohm = $&ron_rst2b"
echo "ron_rst_kohm = $&ron_rst2c"
echo "ron_mid_kohm = $&ron_mid"

* measure leakage magnitudes into X and INN
let leak_in = abs(i(Vxl))*1e12
let leak_ref = abs(i(Vxrl))*1e12
let leak_inn = abs(i(Vinnl))*1e12
echo "leak_pa = $&leak_in"
echo "leak_pa = $&leak_ref"
echo "leak_inn_pa = $&leak_inn"
set ron_ref_value = "$&ron_ref"

* find the largest S_in to S_ref difference in 10 mV steps of VIN
echo "switch: input sweep"
dc Vgrid 1.0 1.5 0.01
let ron_grid = v(ing, xg)/(-i(Vdg))/1e3
let ron_diff = vecmax(abs(ron_grid - $ron_ref_value))
let ron_in_max = vecmax(ron_grid)
echo "ron_diff_kohm = $&ron_diff"
echo "ron_in_max_kohm = $&ron_in_max"

* find the largest S_rst2 resistance in 10 mV steps of OUT
echo "switch: output sweep"
dc Vgrid2 0.35 1.1 0.01
let ron_grid2 = v(outg, mg)/(-i(Vdg2))/1e3
let ron_rst2_max = vecmax(ron_grid2)
echo "ron_rst2_max_kohm = $&ron_rst2_max"

* take the open S_rst1 capacitance on INN at 1 MHz
echo "switch: capacitance"
ac lin 1 1meg 1meg
let cinn = -imag(i(Vinnl))/(2*pi*1e6)*1e15
echo "cinn_ff = $&cinn"

* integrate the charge into INN as S_rst1 opens
echo "switch: charge injection"
tran 10p 40n
let iq = i(Vinnq)*1e15
meas tran qinj_fc integ iq from=4n to=40n
.endc
.end

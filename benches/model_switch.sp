* oleslope model: switch resistance and leakage
.include ../analog/oleslope_switch.spice
.include switch_uses.inc

.param dv=1m

Vdd vdd 0 {vdd}
Voff off 0 0

* S_in over VIN, dv held across by a source in the loop
Vgrid ing 0 1.0
Vdg ing xg {dv}
Xgrid vdd 0 ing xg vdd s_in

* S_ref at VREFN
Vref ref 0 0.5
Vxr xr 0 {0.5 - dv}
Xref vdd 0 ref xr vdd s_ref

* S_rst1 and S_rst2 in series at VCM
Vrst inn1 0 1.0
Vout1 out1 0 {1.0 - dv}
Xrst1 vdd 0 inn1 m1 vdd s_rst1
Xrst2 vdd 0 m1 out1 vdd s_rst2

* open S_rst1 on INN with M held at VCM
Vinnl innl 0 1.0
Vml ml 0 1.0
Xrstl vdd 0 innl ml off s_rst1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* take Ron and leakage at the operating point
* A source's current is positive into its + node, so current into INN is -i.
echo "model: switches at the operating point"
op
let ron_ref = (v(ref) - v(xr))/i(Vxr)
let ron_reset = (v(inn1) - v(out1))/i(Vout1)
let leak_inn = -i(Vinnl)
echo "ron_ref_ohm = $&ron_ref"
echo "ron_reset_ohm = $&ron_reset"
echo "leak_inn_a = $&leak_inn"

* sweep S_in over the input range
echo "model: S_in over VIN"
dc Vgrid 0.95 1.55 0.05
let ron_in = v(ing, xg)/(-i(Vdg))
wrdata ron_in.txt ron_in
.endc
.end

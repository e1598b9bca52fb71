* oleslope model: switch resistance and leakage
.include ../analog/oleslope_switch.spice
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice
.include ../analog/oleslope_comparator.spice
.include switch_uses.inc

.param dv=1m
.param chop=0

Vdd vdd 0 {vdd}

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

* every device on INN, with the leakage bench's own measure
.include leakage.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* take Ron at the operating point
echo "model: switches at the operating point"
op
let ron_ref = (v(ref) - v(xr))/i(Vxr)
let ron_reset = (v(inn1) - v(out1))/i(Vout1)
echo "ron_ref_ohm = $&ron_ref"
echo "ron_reset_ohm = $&ron_reset"

* sweep S_in over the input range
echo "model: S_in over VIN"
dc Vgrid 0.95 1.55 0.05
let ron_in = v(ing, xg)/(-i(Vdg))
wrdata ron_in.txt ron_in
.endc
.end

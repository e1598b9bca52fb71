oleslope out-of-range bench
.include ../analog/oleslope_analog.spice

.param vin_fs=0.5 vin_first_fs=-0.2
.param vcm=1.0 vrefn=0.5
.param tclk=250n
.param frame={533*tclk}
.param frame_end={0.25u + 532*tclk}
.param chop_mode=1

* supply, and references each through 1 kOhm
Vdd vdd 0 {vdd}
* first frame out of range, then the second frame at vin_fs
Vvin vin_source 0 pwl(0 {vcm + vin_first_fs*(vcm - vrefn)} {frame_end + 1u} {vcm + vin_first_fs*(vcm - vrefn)}
+ {frame_end + 1.01u} {vcm + vin_fs*(vcm - vrefn)})
Rvin vin_source vin 1k
.include converter.inc

.tran 10n {frame_end + frame + 0.3u}
.save v(valid) v(code_value) v(ovf) v(udf) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(Vdd) v(xadc.out) v(xadc.inn) v(cmp) v(phi_in) v(phi_ref)

.include range.inc
.end

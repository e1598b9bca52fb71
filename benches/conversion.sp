oleslope conversion bench
.include ../analog/oleslope_analog.spice

.param vin_fs=0.5
.param vcm=1.0 vrefn=0.5
.param tclk=250n
.param frame={533*tclk}
.param frame_end={0.25u + 532*tclk}
.param chop_mode=1

* supplies and references, each through 1 kOhm
Vdd vdd 0 {vdd}
Vvin vin_source 0 {vcm + vin_fs*(vcm - vrefn)}
Rvin vin_source vin 1k
.include converter.inc

* two frames in chop mode, the first converting on its own and the second completing the pair
.tran 10n {frame_end + frame + 0.3u}
.save v(valid) v(code_value) v(ovf) v(udf) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(paired) v(valid_paired) v(own_value)
+ i(Vdd) v(xadc.out) v(xadc.inn) v(cmp) v(phi_in) v(phi_ref)

.include conversion.inc
.end

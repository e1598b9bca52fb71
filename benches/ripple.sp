oleslope supply ripple bench
.include ../analog/oleslope_analog.spice

.param vin_fs=0.5
.param ripple_delay_ns=125
.param vcm=1.0 vrefn=0.5
.param tclk=250n
.param frame={533*tclk}
.param frame_end={0.25u + 532*tclk}
.param chop_mode=1

* supply with a 50 mV square from the third frame on
* Chop mode runs PHI_CHOP high in the odd frames and low in the even ones, so every rippled
* frame has a clean frame in its own chopper state. A frame is 133.25 ripple periods, so
* the fourth, fifth and sixth frames meet the ripple 750, 500 and 250 ns later in their
* own frame than the third, as the next frames would on silicon.
Vdd vdd_clean 0 {vdd}
Vripple vdd vdd_clean pulse(0 50m {frame_end + frame + ripple_delay_ns*1n} 5n 5n 495n 1u)

* references, each through 1 kOhm
Vvin vin_source 0 {vcm + vin_fs*(vcm - vrefn)}
Rvin vin_source vin 1k
.include converter.inc

.tran 10n {frame_end + 5*frame + 0.3u}
.save v(valid) v(code_value) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(paired) v(valid_paired) v(own_value) v(vdd) v(xadc.out) v(xadc.inn) v(cmp) v(clk)

.include ripple.inc
.end

oleslope supply ripple bench
.include ../analog/oleslope_analog.spice

.param vin_fs=0.5
.param ripple_delay_ns=125
.param vcm=1.0 vrefn=0.5
.param tclk=250n
.param frame={533*tclk}
.param frame_end={0.25u + 532*tclk}

* supply with a 50 mV square in the second frame
* The ripple period is four clocks, so a delay of one clock more meets the
* strobes at another alignment, as the next frame would on silicon.
Vdd vdd_clean 0 {vdd}
Vripple vdd vdd_clean pulse(0 50m {frame_end + ripple_delay_ns*1n} 5n 5n 495n 1u)

* references, each through 1 kOhm
Vvin vin_source 0 {vcm + vin_fs*(vcm - vrefn)}
Rvin vin_source vin 1k
.include converter.inc

.tran 10n {frame_end + frame + 0.3u}
.save v(valid) v(code_value) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vdd) v(xadc.out) v(xadc.inn) v(cmp) v(clk)

.include ripple.inc
.end

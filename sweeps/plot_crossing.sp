oleslope mid-scale crossing with and without supply ripple
.include ../analog/oleslope_analog.spice

.param vin_fs=0.5
.param ripple_mv=50
.param ripple_delay_ns=125
.param vcm=1.0 vrefn=0.5
.param tclk=250n
.param chop_mode=1

* supply with a square ripple over the whole frame
* The first frame after reset starts one clock before the first rising edge, so a
* ripple that starts at ripple_delay_ns meets the strobes exactly as the ripple
* bench's rippled frame does.
Vdd vdd_clean 0 {vdd}
Vripple vdd vdd_clean pulse(0 {ripple_mv*1m} {ripple_delay_ns*1n} 5n 5n 495n 1u)

* references, each through 1 kOhm
Vvin vin_source 0 {vcm + vin_fs*(vcm - vrefn)}
Rvin vin_source vin 1k
.include ../benches/converter.inc

* stop six clocks after the mid-scale crossing and keep the last twelve clocks
.tran 10n {0.25u + 409*tclk} {0.25u + 397*tclk} 10n
.save v(vdd) v(clk) v(xadc.out) v(xadc.inn)

.control
run
meas tran crossing_s when v(xadc.out)=v(xadc.inn) rise=1
let crossing_us = 1e6*crossing_s
echo "crossing_us = $&crossing_us"
set wr_singlescale
set wr_vecnames
wrdata crossing.txt v(vdd) v(clk) v(xadc.out) v(xadc.inn)
.endc
.end

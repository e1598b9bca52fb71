* oleslope model: charge left on C_int as RESET ends
.include ../analog/oleslope_analog.spice

.param vcm=1.0 vrefn=0.5
.param tclk=250n
.param chop_mode=0

* VIN on VCM, so INTEGRATE moves no charge and C_int keeps what RESET left
Vdd vdd 0 {vdd}
Vvin vin_source 0 {vcm}
Rvin vin_source vin 1k
.include converter.inc

.control
set num_threads=1
option numdgt=9

* RESET ends on the clock's 20th rising edge at 5 us; read C_int two clocks later,
* after the OTA, the comparator's strobe and the switches have settled
echo "model: reset release"
tran 10n 5.6u
let v_cap = v(xadc.inn) - v(xadc.out)
meas tran v_cap_after find v_cap at=5.5u
echo "reset_v = $&v_cap_after"
.endc
.end

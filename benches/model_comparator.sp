* oleslope model: comparator zero and delay on the DEINTEGRATE ramp
.include ../analog/oleslope_comparator.spice
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

* ramp of OUT less INN in V/s, and its zero crossing after the ramp starts
.param ramp_v_per_s=5.5e3
.param crossing=1125.5n

.param ramp_start=1.25u

Vdd VDD 0 {vdd}

* bias from the core's IBCMP, the core following VCM as in the converter
Vcore_cm CORE_CM 0 1.0
Rcore_cm CORE_CM CORE_INP 1k
Xcore VDD 0 CORE_INP CORE_OUT CORE_OUT IBIAS 0 oleslope_core

* clock falls at 125 ns, then every 250 ns
Vclk CK 0 PULSE({vdd} 0 125n 1n 1n 124n 250n)
Rclk CK CLK 50

* zero for four clocks with the inputs tied, then one clock tied with CZ low,
* as clocks 15 to 19 of a frame
Vcz CZ 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Vstb STB 0 PWL(0 0 {ramp_start} 0 {ramp_start + 1n} {vdd})

* OUT rises through INN at the de-integration slope once the strobe opens, so the strobes
* 125 to 875 ns after it decide low as DEINTEGRATE's last strobes do, and the one at
* 1125.5 ns decides near balance
Vinn INN 0 1.0
Vslope SLOPE 0 {ramp_v_per_s}
Vdiff INP INN PWL(0 0 {ramp_start} 0 {ramp_start + 1n} {ramp_v_per_s*(1n - crossing)}
+ {ramp_start + 1.25u} {ramp_v_per_s*(1.25u - crossing)})

Xdut VDD 0 INP INN CLK IBIAS CZ STB CMP oleslope_comparator
Cgate CMP 0 5f


.control
set num_threads=1
option numdgt=9

* Bisect the ramp's crossing time for the strobe at 1125.5 ns, one run each.
* The threshold is the ramp's value at the strobe where the decision turns.
* Loop vectors live in the const plot because every tran opens a new one.
echo "model: comparator threshold after zeroing"
setplot const
let early = 1000.5n
let late = 1250.5n
let delay = 0
let slope = 0
let k = 0
while k < 8
  let middle = (const.early + const.late)/2
  alterparam crossing = $&middle
  reset
  tran 0.2n 2.45u 0 0.2n
  meas tran vdd_now find v(vdd) at=1n
  meas tran slope find v(slope) at=1n
  let const.slope = slope
  let vmid = vdd_now/2
  meas tran decision find v(cmp) at=2.45u
  if decision > vmid
    let const.early = const.middle
    meas tran t_trip when v(cmp)=$&vmid rise=1 td=2.3755u
    let const.delay = t_trip - 2375.5n
  else
    let const.late = const.middle
  end
  setplot const
  let k = k + 1
end

* a turn at either end of the window means the threshold lies outside it
if early < 1000.6n
  echo "threshold above the ramp's window: failed"
end
if late > 1250.4n
  echo "threshold below the ramp's window: failed"
end
let cmp_offset_v = slope*(1125.5n - (early + late)/2)
let cmp_delay_ns = delay*1e9
echo "cmp_offset_v = $&cmp_offset_v"
echo "cmp_delay_ns = $&cmp_delay_ns"
.endc
.end

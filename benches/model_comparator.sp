* oleslope model: comparator zero, drift and delay on the DEINTEGRATE ramp
.include ../analog/oleslope_comparator.spice
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

* ramp of OUT less INN in V/s, and its zero crossing after the ramp starts
.param ramp_v_per_s=5.5e3
.param crossing=1125.5n

* hold between the end of zeroing and the ramp, and fine steps at the strobes
.param hold=0
.param windows=0
.param ramp_start={1.25u + hold}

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

* Breakpoints every 0.2 ns for 10 ns around each strobe after the ramp starts.
* They keep the step near 50 ps where the latch decides, while the long hold runs on
* coarse steps. A global 50 ps step would take about 20 minutes a run over a frame.
Vbreak BREAK 0 PWL(0 0 0.2n 0 0.4n 0 0.6n 0 0.8n 0 1n 0 1.2n 0 1.4n 0 1.6n 0 1.8n 0
+ 2n 0 2.2n 0 2.4n 0 2.6n 0 2.8n 0 3n 0 3.2n 0 3.4n 0 3.6n 0 3.8n 0
+ 4n 0 4.2n 0 4.4n 0 4.6n 0 4.8n 0 5n 0 5.2n 0 5.4n 0 5.6n 0 5.8n 0
+ 6n 0 6.2n 0 6.4n 0 6.6n 0 6.8n 0 7n 0 7.2n 0 7.4n 0 7.6n 0 7.8n 0
+ 8n 0 8.2n 0 8.4n 0 8.6n 0 8.8n 0 9n 0 9.2n 0 9.4n 0 9.6n 0 9.8n 0 10n 0 250n 0)
+ r=0 td={windows > 0 ? ramp_start + 122n : 1}
Rbreak BREAK 0 1k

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
  tran 0.05n 2.45u 0 0.05n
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

* Bisect again after no hold and after 512 clocks without a strobe, on coarse steps with
* fine ones at the strobes. Both runs step alike near the strobes, so their difference
* is the stored zero's drift even where the coarse steps move the threshold itself.
echo "model: comparator drift over a frame"
alterparam windows = 1
let holds = vector(2)
let holds[1] = 128u
let turned = vector(2)
let h = 0
while h < 2
  let hold_now = holds[h]
  alterparam hold = $&hold_now
  let decide_at = 1.25u + hold_now + 1.2u
  let early = 1125.5n - (cmp_offset_v + 0.2m)/slope
  let late = 1125.5n - (cmp_offset_v - 0.2m)/slope
  let window_early = early
  let window_late = late
  let k = 0
  while k < 5
    let middle = (const.early + const.late)/2
    alterparam crossing = $&middle
    reset
    tran 20n $&decide_at
    meas tran vdd_now find v(vdd) at=1n
    let vmid = vdd_now/2
    meas tran decision find v(cmp) at=$&decide_at
    if decision > vmid
      let const.early = const.middle
    else
      let const.late = const.middle
    end
    setplot const
    let k = k + 1
  end
  if early < window_early + 0.1n
    echo "drift run $&h above its window: failed"
  end
  if late > window_late - 0.1n
    echo "drift run $&h below its window: failed"
  end
  let turned_now = slope*(1125.5n - (early + late)/2)
  let turned[h] = turned_now
  echo "threshold after a hold of $&hold_now s: $&turned_now V"
  let h = h + 1
end
let cmp_drift_v_per_s = (turned[1] - turned[0])/holds[1]
echo "cmp_drift_v_per_s = $&cmp_drift_v_per_s"
.endc
.end

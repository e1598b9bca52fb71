* comparator measures
.control
set num_threads=1
save v(out) v(clk) v(vdd) i(vsup) i(vkick)

* The latch settles in under a nanosecond, so the step is capped at 0.2 ns. With the
* default step, integration error alone decides a strobe. Since the preamplifier puts
* a gain of about 1000 ahead of the latch, 0.2 ns finds the same thresholds as 50 ps.
echo "running decisions, kickback, hold and supply current"
tran 0.2n 1875n 0 0.2n
meas tran vdd_now find v(vdd) at=1n
let vmid = vdd_now/2
meas tran t_rise trig v(clk) val=$&vmid fall=1 td=850n targ v(out) val=$&vmid rise=1 td=850n
meas tran t_fall trig v(clk) val=$&vmid fall=1 td=1100n targ v(out) val=$&vmid fall=1 td=1100n
let delay_rise_ns = t_rise*1e9
let delay_fall_ns = t_fall*1e9
echo "delay_ns = $&delay_rise_ns"
echo "delay_ns = $&delay_fall_ns"

* charge into INN from just before a strobe to just before the next reset
meas tran q_high integ i(vkick) from=873n to=998n
meas tran q_low integ i(vkick) from=1123n to=1248n
let kick_high_fc = q_high*1e15
let kick_low_fc = q_low*1e15
let kickback_fc = max(abs(kick_high_fc), abs(kick_low_fc))
echo "kick_high_fc = $&kick_high_fc"
echo "kick_low_fc = $&kick_low_fc"
echo "kickback_fc = $&kickback_fc"

* OUT against its rail from 60 ns after each strobe to the next
meas tran high_min min v(out) from=935n to=1125n
meas tran low_max max v(out) from=1185n to=1375n
meas tran tie1_min min v(out) from=1435n to=1625n
meas tran tie1_max max v(out) from=1435n to=1625n
meas tran tie2_min min v(out) from=1685n to=1875n
meas tran tie2_max max v(out) from=1685n to=1875n
let tie1_rail = min(tie1_min, vdd_now - tie1_max)
let tie2_rail = min(tie2_min, vdd_now - tie2_max)
let worst_rail = max(max(vdd_now - high_min, low_max), max(tie1_rail, tie2_rail))
let rail_error_mv = 1e3*worst_rail
echo "rail_error_mv = $&rail_error_mv"

meas tran i_avg avg i(vsup) from=625n to=1625n
let idd_ua = -i_avg*1e6
echo "idd_ua = $&idd_ua"

* Bisect the threshold with one strobe a run, without the step and with a rising and a
* falling step. Loop vectors live in the const plot because every tran opens a new one.
set vmid = $&vmid
setplot const
alterparam main=0

* capacitance on INN at balance, alone and moving with INP and VDD
echo "running input capacitance"
reset
ac lin 1 1meg 1meg
let cin_ff = imag(i(vkick))/(2*pi*1meg)*1e15
echo "cin_ff = $&cin_ff"
setplot const
alterparam ac_inp=1
alterparam ac_vdd=1
reset
ac lin 1 1meg 1meg
let cin_common_ff = imag(i(vkick))/(2*pi*1meg)*1e15
echo "cin_common_ff = $&cin_common_ff"
setplot const
alterparam ac_inp=0
alterparam ac_vdd=0

echo "running threshold searches"
let steps = vector(3)
let steps[1] = 0.05
let steps[2] = -0.05
let thresholds = vector(3)
let k = 0
while k < 3
  let step_now = steps[k]
  alterparam supply_step = $&step_now
  let lo = -2m
  let hi = 2m
  let n = 0
  while n < 9
    let mid = (lo + hi)/2
    alterparam od = $&mid
    reset
    tran 0.2n 690n 0 0.2n
    meas tran vdecide find v(out) at=685n
    set vdecide = $&vdecide
    set tranplot = $curplot
    setplot const
    destroy $tranplot
    if $vdecide > $vmid
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let thresholds[k] = (lo + hi)/2
  let threshold_mv = 1e3*thresholds[k]
  echo "search $&k of 3 done, threshold $&threshold_mv mV"
  let k = k + 1
end
let offset_mv = 1e3*thresholds[0]
let step_error_mv = 1e3*max(abs(thresholds[1] - thresholds[0]), abs(thresholds[2] - thresholds[0]))
echo "offset_mv = $&offset_mv"
echo "step_error_mv = $&step_error_mv"
.endc

* comparator zero drift
.control
set num_threads=1
save v(xdut.lp) v(xdut.ln)

* hold the latch idle
alterparam main=0
alterparam strobe=0

* gain from the input to the latch inputs after zeroing
echo "comparator_drift: gain run with 50 uV"
alterparam od=50u
reset
tran 0.2n 1000n 0 0.2n
let latch_in = v(xdut.lp) - v(xdut.ln)
meas tran latch_tied find latch_in at=490n
meas tran latch_step find latch_in at=990n
let gain = (latch_step - latch_tied)/50u
echo "gain = $&gain"
set gain = $&gain
setplot const

* Hold hold_mv from 500 ns to the end of a 10-bit frame, 517 us after CZ falls,
* then tie the inputs again and let the preamplifier settle for 2 us.
let hold_v = 1e-3*hold_mv
echo "comparator_drift: 517 us hold at $&hold_mv mV"
alterparam od = $&hold_v
alterparam ttie = 517.3u
reset
tran 2n 519.3u 0 20n
let latch_in = v(xdut.lp) - v(xdut.ln)
meas tran latch_start find latch_in at=490n
meas tran latch_end find latch_in at=519.29u

* A drift far beyond the limit saturates the latch inputs and reads low, but it
* still fails. A rise at the latch inputs lowers the threshold.
let drift_mv = -1e3*(latch_end - latch_start)/$gain
echo "drift_mv = $&drift_mv"
.endc

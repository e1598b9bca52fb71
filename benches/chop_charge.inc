* chopper charge measures
* charge into INN on 1 pF, held at zero until 0.5 us
* The simulator integrates the sharp edge currents itself, which a sum over
* the saved points does only to a few percent.
FQ 0 QSUM VINN 1
CQ QSUM 0 1p
SQ QSUM 0 QHOLD 0 hold
VQHOLD QHOLD 0 pwl(0 1 0.5u 1 0.501u 0)
.model hold sw vt=0.5 ron=1 roff=1e15

.save v(chop) v(qsum)

.control
set num_threads=1
echo "chop_charge: flipping CHOP up and back in the loop"
run

* find the two flips
meas tran t_rise when v(chop)=0.9 rise=1
meas tran t_fall when v(chop)=0.9 fall=1
let t_end = tran1.time[length(tran1.time) - 1]
let q = 1e-12*v(qsum)

* read the charge at the edges of each window
* Each state's current is read over the last 500 ns before the next flip,
* and each flip's window runs from 100 ns before it to that reading.
let at_0 = t_rise - 600n
let at_1 = t_rise - 100n
let at_2 = t_fall - 600n
let at_3 = t_fall - 100n
let at_4 = t_end - 600n
let at_5 = t_end - 100n
meas tran q_0 find q at=$&at_0
meas tran q_1 find q at=$&at_1
meas tran q_2 find q at=$&at_2
meas tran q_3 find q at=$&at_3
meas tran q_4 find q at=$&at_4
meas tran q_5 find q at=$&at_5

* settled current of each state over 500 ns
let i_low = (q_1 - q_0)/500n
let i_high = (q_3 - q_2)/500n
let i_after = (q_5 - q_4)/500n

* charge of each flip less the leakage of the states on either side
let rise_fc = 1e15*(q_2 - q_1 - i_low*100n - i_high*(at_2 - t_rise))
let fall_fc = 1e15*(q_4 - q_3 - i_high*100n - i_after*(at_4 - t_fall))
let net_fc = rise_fc + fall_fc
echo "chop_charge_rise_fc = $&rise_fc"
echo "chop_charge_fall_fc = $&fall_fc"
echo "chop_charge_fc = $&net_fc"
.endc

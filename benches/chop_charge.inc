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
echo "chop_charge: flipping CHOP up and back"
run

* find the two flips
meas tran t_rise when v(chop)=0.9 rise=1
meas tran t_fall when v(chop)=0.9 fall=1
let t_end = tran1.time[length(tran1.time) - 1]
let q = 1e-12*v(qsum)

* read the charge at the edges of each window
let at_0 = t_rise - 200n
let at_1 = t_rise - 100n
let at_2 = t_rise - 50n
let at_3 = t_fall - 150n
let at_4 = t_fall - 50n
let at_5 = t_end - 100n
meas tran q_0 find q at=$&at_0
meas tran q_1 find q at=$&at_1
meas tran q_2 find q at=$&at_2
meas tran q_3 find q at=$&at_3
meas tran q_4 find q at=$&at_4
meas tran q_5 find q at=$&at_5
let q_6 = q[length(q) - 1]

* settled current of each state over 100 ns
let i_low = (q_1 - q_0)/100n
let i_high = (q_4 - q_3)/100n
let i_after = (q_6 - q_5)/100n

* charge of each flip less the leakage of the states on either side
* Each window starts 50 ns before its flip and ends where the next begins.
let rise_fc = 1e15*(q_4 - q_2 - i_low*50n - i_high*(t_fall - 50n - t_rise))
let fall_fc = 1e15*(q_6 - q_4 - i_high*50n - i_after*(t_end - t_fall))
let net_fc = rise_fc + fall_fc
echo "chop_charge_rise_fc = $&rise_fc"
echo "chop_charge_fall_fc = $&fall_fc"
echo "chop_charge_fc = $&net_fc"
.endc

* chopper charge measures
.control
set num_threads=1
echo "chop_charge: flipping CHOP up and back"
run

* find the two flips
meas tran t_rise when v(chop)=0.9 rise=1
meas tran t_fall when v(chop)=0.9 fall=1
let t_end = tran1.time[length(tran1.time) - 1]

* settled current of each state over 100 ns
let a = t_rise - 200n
let b = t_rise - 100n
meas tran leak_before integ i(vinn) from=$&a to=$&b
let a = t_fall - 150n
let b = t_fall - 50n
meas tran leak_high integ i(vinn) from=$&a to=$&b
let a = t_end - 100n
meas tran leak_after integ i(vinn) from=$&a to=$&t_end
let i_low = leak_before/100n
let i_high = leak_high/100n
let i_after = leak_after/100n

* charge of each flip less the leakage of the states on either side
* Each window starts 50 ns before its flip and ends where the next begins.
let a = t_rise - 50n
let b = t_fall - 50n
meas tran q_rise integ i(vinn) from=$&a to=$&b
let a = t_fall - 50n
meas tran q_fall integ i(vinn) from=$&a to=$&t_end
let rise_fc = 1e15*(q_rise - i_low*50n - i_high*(t_fall - 50n - t_rise))
let fall_fc = 1e15*(q_fall - i_high*50n - i_after*(t_end - t_fall))
let net_fc = rise_fc + fall_fc
let leak0 = 1e12*i_low
let leak1 = 1e12*i_high
echo "chop_charge_rise_fc = $&rise_fc"
echo "chop_charge_fall_fc = $&fall_fc"
echo "chop_charge_fc = $&net_fc"
echo "inn_leak_chop0_pa = $&leak0"
echo "inn_leak_chop1_pa = $&leak1"
.endc

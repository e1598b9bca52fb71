* oleslope model: R_int and C_int
.include ../analog/oleslope_rc.spice

Vdd vdd 0 {vdd}

* R_int with 0.5 V across, C_int between INN and OUT
Vx x 0 1.5
Vinn inn 0 1.0
Vout out 0 dc 0.7 ac 1
Xrc 0 x inn out oleslope_rc

* R_int stepped from INTEGRATE at 1.25 V to DEINTEGRATE at VREFN with a 1 ns edge at 10 ns
Vxs xs 0 pwl(0 1.25 10n 1.25 11n 0.5)
Vinns inns 0 1.0
Xrcs 0 xs inns outs oleslope_rc
Vouts outs 0 0.7

* sheet resistance of res_xhigh_po at this corner, for its body coefficient
Vsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
Rsheet sheet 0 1meg

.control
set num_threads=1
option numdgt=9

echo "model: R_int"
op
let r_int_sim = 0.5/(-i(Vx))
let sheet = v(sheet)
echo "r_int_sim_ohm = $&r_int_sim"
echo "sheet_ohm = $&sheet"

* take C_int from the OUT current that INN's source returns at 10 kHz
echo "model: C_int"
ac lin 1 10k 10k
let c_int = abs(imag(i(Vinn)))/(2*pi*10e3)
echo "c_int_f = $&c_int"

* The body's capacitance to substrate delays the current at INN. The delay is the
* charge that arrives late over the current step, with the ideal step at 10.5 ns.
echo "model: R_int delay"
tran 0.1n 2u
meas tran i_before find i(Vinns) at=9n
meas tran i_after find i(Vinns) at=2u
meas tran charge integ i(Vinns) from=0 to=2u
let late = charge - i_before*10.5n - i_after*(2u - 10.5n)
let r_int_delay_ns = late/(i_before - i_after)*1e9
echo "r_int_delay_ns = $&r_int_delay_ns"
.endc
.end

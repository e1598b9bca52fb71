* switch measures
.control
set num_threads=1

* measure on resistance at the operating point
echo "switch: operating point"
op
let ron_in1 = (v(in1) - v(x1))/i(Vx1)/1e3
let ron_in2 = (v(in2) - v(x2))/i(Vx2)/1e3
let ron_in3 = (v(in3) - v(x3))/i(Vx3)/1e3
let ron_ref = (v(ref) - v(xr))/i(Vxr)/1e3
echo "ron_in_kohm = $&ron_in1"
echo "ron_in_kohm = $&ron_in2"
echo "ron_in_kohm = $&ron_in3"
echo "ron_ref_kohm = $&ron_ref"
let ron_rst1 = (v(inn1) - v(m1))/i(Vm1)/1e3
let ron_rst2a = (v(out1) - v(m2))/i(Vm2)/1e3
let ron_rst2b = (v(out2) - v(m3))/i(Vm3)/1e3
let ron_rst2c = (v(out3) - v(m4))/i(Vm4)/1e3
let ron_mid = (v(mid) - v(midb))/i(Vmidb)/1e3
echo "ron_rst_kohm = $&ron_rst1"
echo "ron_rst_kohm = $&ron_rst2a"
echo "ron_rst_kohm = $&ron_rst2b"
echo "ron_rst_kohm = $&ron_rst2c"
echo "ron_mid_kohm = $&ron_mid"

* measure leakage magnitudes into X and INN
let leak_in = abs(i(Vxl))*1e12
let leak_ref = abs(i(Vxrl))*1e12
let leak_inn = abs(i(Vinnl))*1e12
echo "leak_pa = $&leak_in"
echo "leak_pa = $&leak_ref"
echo "leak_inn_pa = $&leak_inn"
set ron_ref_value = "$&ron_ref"

* find the largest S_in to S_ref difference in 10 mV steps of VIN
echo "switch: input sweep"
dc Vgrid 1.0 1.5 0.01
let ron_grid = v(ing, xg)/(-i(Vdg))/1e3
let ron_diff = vecmax(abs(ron_grid - $ron_ref_value))
let ron_in_max = vecmax(ron_grid)
echo "ron_diff_kohm = $&ron_diff"
echo "ron_in_max_kohm = $&ron_in_max"

* find the largest S_rst2 resistance in 10 mV steps of OUT
echo "switch: output sweep"
dc Vgrid2 0.35 1.1 0.01
let ron_grid2 = v(outg, mg)/(-i(Vdg2))/1e3
let ron_rst2_max = vecmax(ron_grid2)
echo "ron_rst2_max_kohm = $&ron_rst2_max"

* take the open S_rst1 capacitance on INN at 1 MHz
echo "switch: capacitance"
ac lin 1 1meg 1meg
let cinn = -imag(i(Vinnl))/(2*pi*1e6)*1e15
echo "cinn_ff = $&cinn"

* integrate the charge into INN as S_rst1 opens
echo "switch: charge injection"
tran 10p 40n
let iq = i(Vinnq)*1e15
meas tran qinj_fc integ iq from=4n to=40n
.endc

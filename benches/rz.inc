* nulling resistor measures
.control
op

* Rz is the head and body of the kit resistor, at this temperature
let rz = @r.xcore.xota.xrz.rhead[resistance] + @r.xcore.xota.xrz.rbody[resistance]
let gm1 = @m.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm2 = @m.xcore.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[gm]

* zero in the left half-plane above 1, beyond 2.2 GBW below 1
let rz_gm2 = rz*gm2
let rz_gm1 = 2.2*rz*gm1
let gm_ratio = gm2/gm1
let rz_kohm = rz/1e3
echo "rz_kohm = $&rz_kohm"
echo "rz_gm2 = $&rz_gm2"
echo "rz_gm1 = $&rz_gm1"
echo "gm2_over_gm1 = $&gm_ratio"
.endc

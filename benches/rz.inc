* nulling resistor measures
* With OUT at AC ground the Miller branch carries i = jw Cc v(cz), so
* v(stage1)/v(cz) = 1 + jw Rz Cc, and the short-circuit current over v(cz) is
* -gm2 (1 + jw Rz Cc) + jw Cc. Mid-band, |A| w is the unity-gain frequency gm1/Cc.
.control
set num_threads=1
ac lin 1 100k 100k

* Miller branch time constant Rz Cc
let ratio = v(xcore.xota.stage1)/v(xcore.xota.cz)
let tau = imag(ratio)/(2*pi*100k)

* second-stage gm and the Miller capacitance from the short-circuit current
let admittance = i(vshort)/v(xcore.xota.cz)
let gm2 = -real(admittance)
let cc = imag(admittance)/(2*pi*100k) + gm2*tau

* unity-gain frequency from the open-loop gain
let gain = v(out_open)/v(inn_open)
let wu = abs(gain)*2*pi*100k
let gm1 = wu*cc

* zero in the left half-plane above 1, beyond 2.2 GBW below 1
* Cc here also holds the output device's gate-drain capacitance, a feedforward
* path without Rz, so rz_gm2 is the margin of the zero with it counted.
let rz_gm2 = gm2*tau/cc
let rz_gm1 = 2.2*tau*wu
let gm_ratio = gm2/gm1
let tau_ns = tau*1e9
let cc_pf = cc*1e12
let gbw_mhz = wu/(2*pi*1e6)
let gm2_us = gm2*1e6
echo "tau_ns = $&tau_ns"
echo "cc_pf = $&cc_pf"
echo "gbw_mhz = $&gbw_mhz"
echo "gm2_us = $&gm2_us"
echo "rz_gm2 = $&rz_gm2"
echo "rz_gm1 = $&rz_gm1"
echo "gm2_over_gm1 = $&gm_ratio"
.endc

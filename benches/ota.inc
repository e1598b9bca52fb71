* OTA gain and loop measures
.control
set num_threads=1
op
ac dec 20 0.1 1e9

* gain at 1 Hz, where both the choke and the coupling cap are out of the way
let g1 = db(v(out1)/v(xg1.inn))
let g2 = db(v(out2)/v(xg2.inn))
let g3 = db(v(out3)/v(xg3.inn))
let g4 = db(v(out4)/v(xg4.inn))
meas ac dc_gain_db find g1 at=1
meas ac dc_gain_db find g2 at=1
meas ac dc_gain_db find g3 at=1
meas ac dc_gain_db find g4 at=1

* loop gain by voltage injection, T = -v(sum)/v(inn)
let ti = -v(sumi)/v(inni)
let tidb = db(ti)
let tiph = 180/pi*cph(ti)
meas ac ugf_integrate_hz when tidb=0 cross=last
meas ac phase_integrate find tiph when tidb=0 cross=last
let tr = -v(sumr)/v(innr)
let trdb = db(tr)
let trph = 180/pi*cph(tr)
meas ac ugf_reset_hz when trdb=0 cross=last
meas ac phase_reset find trph when trdb=0 cross=last
let pmi = 180 + phase_integrate
let pmr = 180 + phase_reset
echo "phase_margin_deg = $&pmi"
echo "phase_margin_deg = $&pmr"
.endc

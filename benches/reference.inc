* reference line measures
.control
set num_threads=1
dc VDD 1.62 1.98 0.01
let ib = i(vib)
meas dc ib_max max ib
meas dc ib_min min ib
meas dc ib_nom find ib at=1.8
let line = 100*(ib_max - ib_min)/ib_nom
let iref = 1e6*ib_nom
echo "line_pct = $&line"
echo "iref_ua = $&iref"
.endc

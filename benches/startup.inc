* start-up measures
.save v(vdd) v(out) i(vib) @m.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8_lvt[id]
.tran {ramp_s/1000} {ramp_s+20u} 0 {ramp_s/200+10n}

.control
set num_threads=1
run
let n = length(time) - 1
let ib_end = i(vib)[n]
let is_end = abs(@m.xcore.xbias.xms3.msky130_fd_pr__nfet_01v8_lvt[id][n])
let iref = 1e6*ib_end
let release = 100*is_end/ib_end
echo "iref_ua = $&iref"
echo "release_pct = $&release"
.endc

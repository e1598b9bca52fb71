* start-up measures

* replica of the start-up device XMS3, its terminals copied from the core's nets
* Extraction renumbers the core's devices, so MS3's channel current is read from a
* copy of the same size that sees its drain, gate and source voltages. Its terminal
* current would also carry the junction charging of a node still settling, so the
* measure takes the channel current alone. Keep the copy sized as XMS3.
Bms3_drain ms3_drain 0 V = v(xcore.xbias.vp)
Bms3_gate ms3_gate 0 V = v(xcore.xbias.st)
Bms3_source ms3_source 0 V = v(xcore.xbias.vn)
Xms3_replica ms3_drain ms3_gate ms3_source 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.save v(vdd) v(out) i(vib) @m.xms3_replica.msky130_fd_pr__nfet_01v8_lvt[id]
.tran {ramp_s/1000} {ramp_s+20u} 0 {ramp_s/200+10n}

.control
set num_threads=1
run
let n = length(time) - 1
let ib_end = i(vib)[n]
let is_end = abs(@m.xms3_replica.msky130_fd_pr__nfet_01v8_lvt[id][n])
let iref = 1e6*ib_end
let release = 100*is_end/ib_end
echo "iref_ua = $&iref"
echo "release_pct = $&release"
.endc

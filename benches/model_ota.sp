* oleslope model: OTA static transfer
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice
.include ../analog/oleslope_comparator.spice

.options reltol=1e-6 vntol=1e-9 abstol=1e-14

.param chop=0

Vdd VDD 0 {vdd}
Vchop CHOP 0 {chop*vdd}

* core in a follower loop whose level shift sets OUT
* INN sits 1 V - level above OUT, so OUT settles at the level while the
* OTA holds INN within its offset of VCM. The comparator loads OUT.
Vcm CM 0 1.0
Rcm CM INP 1k
Xcore VDD 0 INP INN OUT IB CHOP oleslope_core
Xcmp VDD 0 OUT INN VDD IB 0 0 CMP oleslope_comparator
Vshift INN OUT 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* sweep OUT from near ground to near VDD in each chopper state
echo "model: OTA transfer, CHOP low"
dc Vshift 0.98 -0.78 -0.01
let vd = v(inp) - v(inn)
wrdata ota_transfer.txt v(out) vd

echo "model: OTA transfer, CHOP high"
alterparam chop=1
reset
dc Vshift 0.98 -0.78 -0.01
let vd = v(inp) - v(inn)
wrdata ota_transfer_chop.txt v(out) vd
.endc
.end

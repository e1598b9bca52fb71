* oleslope integrate and reset loop gain
.include ../benches/ota.sp

* write both loops' gain and phase after the OTA bench's own measures
.control
set wr_singlescale
set wr_vecnames
wrdata loop.txt tidb tiph trdb trph
.endc
.end

* oleslope reference start-up on one supply ramp
.include ../benches/startup.sp

* write the waveforms after the start-up bench's own measures
.control
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) i(vib) @m.xms3_replica.msky130_fd_pr__nfet_01v8_lvt[id]
.endc
.end

* oleslope OTA offset
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

VDD VDD 0 {vdd}

.include ../benches/core_follower.inc

.include ota_offset.inc
.end

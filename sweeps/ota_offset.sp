* oleslope OTA offset
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

.param chop=0

VDD VDD 0 {vdd}
VCHOP CHOP 0 {chop*vdd}

.include ../benches/core_follower.inc

.include ota_offset.inc
.end

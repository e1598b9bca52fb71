* oleslope reference line regulation
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

VDD VDD 0 {vdd}
VCHOP CHOP 0 0

.include core_follower.inc

.include reference.inc
.end

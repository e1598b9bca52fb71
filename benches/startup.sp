* oleslope reference start-up
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

.param ramp_s=1e-4

* supply ramp from zero
VDD VDD 0 pwl(0 0 {ramp_s} {vdd})
VCHOP CHOP 0 0

.include core_follower.inc

.include startup.inc
.end

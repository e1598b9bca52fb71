* oleslope comparator zero drift
.include ../analog/oleslope_comparator.spice
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

.param hold_mv=0
.csparam hold_mv={hold_mv}
.include comparator_fixture.inc
.include comparator_leak.inc
.include comparator_drift.inc
.end

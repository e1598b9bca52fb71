* oleslope comparator threshold after zeroing
.include ../analog/oleslope_comparator.spice
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

.include ../benches/comparator_fixture.inc
.include ../benches/comparator_zero.inc
.end

oleslope OTA nulling resistor window
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

.param chop=0

.include rz_fixture.inc
.include rz.inc
.end

oleslope OTA nulling resistor window
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

.include rz_fixture.inc
.include rz.inc
.end

* oleslope comparator testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../analog/oleslope_comparator.spice

.include comparator_fixture.inc
.include comparator.inc

.end

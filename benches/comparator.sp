* oleslope comparator testbench
.include ../analog/oleslope_comparator.spice

.include comparator_fixture.inc
.include comparator.inc

.end

oleslope switch bench
.include ../analog/oleslope_switch.spice

.include switch_uses.inc
.include switch_fixture.inc
.include switch.inc
.end

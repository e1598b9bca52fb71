oleslope leakage into INN
.include ../analog/oleslope_switch.spice
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice
.include ../analog/oleslope_comparator.spice

* chopper state, 0 or 1
.param chop=0

Vdd vdd 0 {vdd}

.include switch_uses.inc
.include leakage.inc
.end

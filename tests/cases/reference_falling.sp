reference measures on a current that falls with VDD
* expect line_pct 8.5714 0.01
* expect iref_ua 21 0.001
VDD VDD 0 1.8
VIB VDD IBD 0
Bload IBD 0 I = 30u - 5u*v(vdd)
.include ../../benches/reference.inc
.end

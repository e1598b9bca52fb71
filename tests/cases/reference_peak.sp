reference measures on a current that peaks at 1.8 V
* A formula of the two end points alone would read 0 here.
* expect line_pct 4.7619 0.05
* expect iref_ua 21 0.01
VDD VDD 0 1.8
VIB VDD IBD 0
Bload IBD 0 I = 20u + 1u*(1 - ((v(vdd) - 1.8)/0.18)^2)
.include ../../benches/reference.inc
.end

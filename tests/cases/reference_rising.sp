reference measures on a current that rises with VDD
* expect line_pct 20 0.01
* expect iref_ua 18 0.001
VDD VDD 0 1.8
VIB VDD IBD 0
Rload IBD 0 100k
.include ../../benches/reference.inc
.end

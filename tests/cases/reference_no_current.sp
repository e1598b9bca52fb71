reference measures with the bias output left open
* expect-fail line_pct
VDD VDD 0 1.8
VIB VDD IBD 0
.include ../../benches/reference.inc
.end

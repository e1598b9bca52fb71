nulling resistor measures with no node between Rz and Cc
* expect-fail rz_gm2
* expect-fail rz_gm1
.param vdd=1.8 chop=0

* Cc alone, so CZ does not exist
.subckt miller_branch stage1 cz out
Cc stage1 out 1p
.ends

.include rz_standin.inc
.include ../../benches/rz_fixture.inc
.include ../../benches/rz.inc
.end

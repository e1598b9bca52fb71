OTA offset measure on a follower whose offset changes sign with CHOP
* expect ota_offset_mv 1.7 0.001
* expect ota_residual_mv 0.2 0.001

* 1.5 mV that follows CHOP and 0.2 mV that does not, so the states read +1.7 and -1.3 mV
VDD VDD 0 1.8
VCHOP CHOP 0 0
VCM CM 0 1.0
RCM CM INP 1k
BOS INPOS INP V = 0.2m + 1.5m*(1 - 2*v(CHOP)/v(VDD))
EAMP OUT 0 INPOS OUT 1e7

.include ../../sweeps/ota_offset.inc
.end

OTA offset measure on a follower 1.5 mV high
* expect ota_offset_mv 1.5 0.001

* follower with a gain of 1e7 and 1.5 mV in series with INP
VDD VDD 0 1.8
VCHOP CHOP 0 0
VCM CM 0 1.0
RCM CM INP 1k
VOS INPOS INP 1.5m
EAMP OUT 0 INPOS OUT 1e7

.include ../../sweeps/ota_offset.inc
.end

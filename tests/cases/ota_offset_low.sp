OTA offset measure on a follower 0.8 mV low
* expect ota_offset_mv -0.8 0.001

* follower with a gain of 1e7 and -0.8 mV in series with INP
VDD VDD 0 1.8
VCHOP CHOP 0 0
VCM CM 0 1.0
RCM CM INP 1k
VOS INPOS INP -0.8m
EAMP OUT 0 INPOS OUT 1e7

.include ../../sweeps/ota_offset.inc
.end

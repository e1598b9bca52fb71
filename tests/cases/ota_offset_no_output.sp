OTA offset measure with the follower's output missing
* expect-fail ota_offset_mv

* follower whose output was never connected to OUT
VDD VDD 0 1.8
VCHOP CHOP 0 0
VCM CM 0 1.0
RCM CM INP 1k
VOS INPOS INP 1.5m
EAMP FB 0 INPOS FB 1e7

.include ../../sweeps/ota_offset.inc
.end

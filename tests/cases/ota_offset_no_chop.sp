OTA offset measure on a follower with no chopper input
* expect-fail ota_residual_mv

* follower without the CHOP source that the measure switches
VDD VDD 0 1.8
VCM CM 0 1.0
RCM CM INP 1k
VOS INPOS INP 1.5m
EAMP OUT 0 INPOS OUT 1e7

.include ../../sweeps/ota_offset.inc
.end

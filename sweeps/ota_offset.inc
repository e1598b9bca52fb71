* OTA offset measure
.control
set num_threads=1
echo "ota_offset: operating point"
op
let ota_offset = 1e3*(v(out) - v(inp))
echo "ota_offset_mv = $&ota_offset"

* take both chopper states, whose mean is the offset left after chopping
echo "ota_offset: operating points with CHOP low and high"
let vdd_now = v(vdd)
set chop_high = "$&vdd_now"
alter vchop dc=0
op
let offset_low = 1e3*(v(out) - v(inp))
set offset_low = "$&offset_low"
alter vchop dc=$chop_high
op
let offset_high = 1e3*(v(out) - v(inp))
let ota_residual = ($offset_low + offset_high)/2
echo "ota_residual_mv = $&ota_residual"
.endc

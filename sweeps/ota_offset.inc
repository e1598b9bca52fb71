* OTA offset measure
.control
set num_threads=1
echo "ota_offset: operating point"
op
let ota_offset = 1e3*(v(out) - v(inp))
echo "ota_offset_mv = $&ota_offset"
.endc

* devices on INN, INN held at VCM
* Each group has its own INN node held by its own source, so the sum is the node's
* leakage and each share can still be read. A source's current is positive into
* its + node, so i() of an INN source is the current that the devices put into INN.

* open S_rst1 with M held at VCM
Vleak_rst inn_rst 0 1.0
Vleak_m leak_m 0 1.0
Xleak_rst vdd 0 inn_rst leak_m 0 s_rst1

* core with INP at VCM and OUT held mid-swing
Vleak_core inn_core 0 1.0
Vleak_vcm leak_vcm 0 1.0
Vleak_out leak_out 0 0.75
Vleak_chop leak_chop 0 {chop*vdd}
Xleak_core vdd 0 leak_vcm inn_core leak_out leak_ibcmp leak_chop oleslope_core

* comparator between strobes, biased from the core
Vleak_cmp inn_cmp 0 1.0
Vleak_clk leak_clk 0 {vdd}
Xleak_cmp vdd 0 leak_out inn_cmp leak_clk leak_ibcmp 0 0 leak_decision oleslope_comparator

.control
set num_threads=1
option numdgt=9

* sum the current into INN at the operating point
echo "leakage: devices on INN"
op
let leak_rst1_pa = i(Vleak_rst)*1e12
let leak_core_pa = i(Vleak_core)*1e12
let leak_comparator_pa = i(Vleak_cmp)*1e12
let leak_inn_pa = leak_rst1_pa + leak_core_pa + leak_comparator_pa
echo "leak_rst1_pa = $&leak_rst1_pa"
echo "leak_core_pa = $&leak_core_pa"
echo "leak_comparator_pa = $&leak_comparator_pa"
echo "leak_inn_pa = $&leak_inn_pa"
.endc

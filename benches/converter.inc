* references through 1 kOhm, the sequencer and the converter
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 1k
Vvrefn vrefn_source 0 {vrefn}
Rvrefn vrefn_source vrefn 1k

.include sequencer.inc

Xadc vdd 0 vin vcm vrefn clk phi_rst phi_mid phi_in phi_ref phi_cz phi_stb phi_chop cmp oleslope_analog

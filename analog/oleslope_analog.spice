* oleslope analog top level
.include oleslope_core.spice
.include oleslope_comparator.spice
.include oleslope_switch.spice
.include oleslope_rc.spice

.subckt oleslope_analog VDD VSS VIN VCM VREFN CLK PHI_RST PHI_MID PHI_IN PHI_REF PHI_CZ PHI_STB PHI_CHOP CMP

* input switches
* S_in runs on its PMOS alone at ss_cold, so it takes two units to match S_ref
XS_in1  VDD VSS VIN   X PHI_IN  oleslope_switch
XS_in2  VDD VSS VIN   X PHI_IN  oleslope_switch
XS_ref1 VDD VSS VREFN X PHI_REF oleslope_switch

* T-switch reset, M held at VCM while open
XS_rst1a VDD VSS INN M   PHI_RST oleslope_switch
XS_rst2a VDD VSS M   OUT PHI_RST oleslope_switch
XS_rst2b VDD VSS M   OUT PHI_RST oleslope_switch
XS_mid1  VDD VSS M   VCM PHI_MID oleslope_switch

* integrator
XRC   VSS X INN OUT oleslope_rc
XCORE VDD VSS VCM INN OUT IBCMP PHI_CHOP oleslope_core

* comparator, reference input on the summing node
XCMP VDD VSS OUT INN CLK IBCMP PHI_CZ PHI_STB CMP oleslope_comparator

* wire loads
Cw_m M VSS 10f
.ends oleslope_analog

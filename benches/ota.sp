* oleslope OTA gain and loop phase margin
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice
.include ../analog/oleslope_rc.spice
.include ../analog/oleslope_switch.spice
.include ../analog/oleslope_comparator.spice

.param chop=0

VDD VDD 0 {vdd}
VCHOP CHOP 0 {chop*vdd}

* open-loop gain at four output levels
* Each core sits in a DC-only loop (1 GH) whose level shift holds OUT at
* the level. The AC drive reaches INN through 1 F. Every core drives its
* comparator, biased from its own IBCMP, with the clock held high.
.subckt gaincell VDD CHOP OUT level=0.6
VCM CM 0 1.0
RCM CM INP 1k
XCORE VDD 0 INP INN OUT IB CHOP oleslope_core
XCMP VDD 0 OUT INN VDD IB 0 0 CMP oleslope_comparator
VSHIFT FB OUT {1.0-level}
LFB FB INN 1e9
CAC INN DRIVE 1
VAC DRIVE 0 dc 0 ac 1
.ends gaincell
XG1 VDD CHOP OUT1 gaincell level=0.35
XG2 VDD CHOP OUT2 gaincell level=0.6
XG3 VDD CHOP OUT3 gaincell level=0.85
XG4 VDD CHOP OUT4 gaincell level=1.1

* integrate loop
* S_in and S_mid closed. A 1 GH choke across C_int holds the operating point.
VCMI CMI 0 1.0
RCMI CMI VCMI_N 1k
VINI VINI 0 1.25
RINI VINI VINI_N 1k
VREFI VREFI 0 0.5
RREFI VREFI VREFI_N 1k
XCI VDD 0 VCMI_N INNI OUTI IBI CHOP oleslope_core
XCMPI VDD 0 OUTI SUMI VDD IBI 0 0 CMPI oleslope_comparator
XRCI 0 XI SUMI OUTI oleslope_rc
XSINI VDD 0 VINI_N XI VDD oleslope_switch
XSREFI VDD 0 VREFI_N XI 0 oleslope_switch
XSRST1I VDD 0 SUMI MI 0 oleslope_switch
XSRST2I VDD 0 MI OUTI 0 oleslope_switch
XSMIDI VDD 0 MI VCMI_N VDD oleslope_switch
LDCI SUMI OUTI 1e9
VINJI INNI SUMI dc 0 ac 1

* reset loop
* S_rst1 and S_rst2 closed, so the OTA follows through both switches.
VCMR CMR 0 1.0
RCMR CMR VCMR_N 1k
VINR VINR 0 1.25
RINR VINR VINR_N 1k
VREFR VREFR 0 0.5
RREFR VREFR VREFR_N 1k
XCR VDD 0 VCMR_N INNR OUTR IBR CHOP oleslope_core
XCMPR VDD 0 OUTR SUMR VDD IBR 0 0 CMPR oleslope_comparator
XRCR 0 XR SUMR OUTR oleslope_rc
XSINR VDD 0 VINR_N XR 0 oleslope_switch
XSREFR VDD 0 VREFR_N XR 0 oleslope_switch
XSRST1R VDD 0 SUMR MR VDD oleslope_switch
XSRST2R VDD 0 MR OUTR VDD oleslope_switch
XSMIDR VDD 0 MR VCMR_N 0 oleslope_switch
VINJR INNR SUMR dc 0 ac 1

.include ota.inc
.end

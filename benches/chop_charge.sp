* oleslope chopper charge into INN
.include ../analog/oleslope_core.spice
.include ../analog/oleslope_bias.spice
.include ../analog/oleslope_ota.spice

.param tflip=1u

VDD VDD 0 {vdd}

* summing node, VCM and OUT held at 1.0 V
* OUT is held as well, so that the first stage balances at the same levels in
* both states and the window closes on a settled core.
VINN INN 0 1.0
VINP INP 0 1.0
VOUT OUT 0 1.0
XCORE VDD 0 INP INN OUT IB CHOP oleslope_core
XIBD IB IB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PHI_CHOP from a logic driver, one flip up and one back
VCHOP CHOP_DRIVE 0 pwl(0 0 {tflip} 0 {tflip+0.2n} {vdd} {3*tflip} {vdd} {3*tflip+0.2n} 0)
RCHOP CHOP_DRIVE CHOP 50

.option reltol=1e-5 abstol=1e-16 chgtol=1e-19
.tran 0.1n {5*tflip}

.include chop_charge.inc
.end

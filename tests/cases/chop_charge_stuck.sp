chopper charge measures with CHOP held low inside the core
* expect-fail chop_charge_fc
* expect-fail chop_charge_rise_fc
* expect-fail chop_charge_fall_fc

* CHOP never reaches half the supply, so neither flip can be found
.include chop_charge_standin.inc
.param vdd=1.8 tflip=1u
VDD VDD 0 {vdd}
VINN INN 0 1.0
VINP INP 0 1.0
VOUT OUT 0 1.0
XIBD IB IB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
VCHOP CHOP_DRIVE 0 pwl(0 0 {tflip} 0 {tflip+0.2n} {vdd} {3*tflip} {vdd} {3*tflip+0.2n} 0)
RCHOP CHOP_DRIVE CHOP 50
XCORE VDD 0 INP INN OUT IB CHOP oleslope_core rise_fc=0.05 fall_fc=-0.02 clamp=1

.option reltol=1e-5 abstol=1e-16 chgtol=1e-19
.tran 0.1n {5*tflip}
.include ../../benches/chop_charge.inc
.end

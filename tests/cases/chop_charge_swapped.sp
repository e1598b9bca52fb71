chopper charge measures with the edge charges swapped
* expect chop_charge_rise_fc 1.78 0.002
* expect chop_charge_fall_fc -1.75 0.002
* expect chop_charge_fc 0.03 0.001

* -0.02 fC on the rising edge and 0.05 fC on the falling one
.include chop_charge_standin.inc
.param vdd=1.8 tflip=1.5u tpair=2u
VDD VDD 0 {vdd}

* integrator loop with X held at VCM
* The core closes the loop through C_int, so INN and OUT answer each flip as
* they do in the converter. VINN is the ammeter in the core's INN lead.
VCM CM 0 1.0
RCM CM INP 1k
VX X 0 1.0
RINT X INN 4.57meg
CINT INN OUT 20p
COUT OUT 0 0.2p
VINN INN_CORE INN 0
XCORE VDD 0 INP INN_CORE OUT IB CHOP oleslope_core rise_fc=-0.02 fall_fc=0.05
XIBD IB IB 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* start the integrator at 1.0 V
.ic v(OUT)=1.0 v(INN)=1.0

* PHI_CHOP from a logic driver, one flip up and one back
VCHOP CHOP_DRIVE 0 pwl(0 0 {tflip} 0 {tflip+0.2n} {vdd} {tflip+tpair} {vdd} {tflip+tpair+0.2n} 0)
RCHOP CHOP_DRIVE CHOP 50

.option reltol=1e-5 abstol=1e-16 chgtol=1e-19
.tran 0.1n {tflip+2*tpair}

.include ../../benches/chop_charge.inc
.end

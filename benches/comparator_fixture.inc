* comparator bench sources and load
.param vdd=1.8
.param od_main=0.5m
.param main=1
.param od=0
.param supply_step=0
.param step_ns=0
.param tstep={123n + step_ns*1n}
.param ac_inp=0
.param ac_vdd=0

* supply, with the comparator's own current through Vsup
Vsupply VDDS 0 PWL(0 {vdd} {tstep} {vdd} {tstep+5n} {vdd+supply_step}) AC {ac_vdd}
Vsup VDD VDDS 0

* bias from the core's IBCMP, the core following VCM as in the converter
Vcore_cm CORE_CM 0 1.0
Rcore_cm CORE_CM CORE_INP 1k
Xcore VDDS 0 CORE_INP CORE_OUT CORE_OUT IBIAS 0 oleslope_core

* clock falls at 125 ns, then every 250 ns
Vclk CK 0 PULSE({vdd} 0 125n 1n 1n 124n 250n)
Rclk CK CLK 50

* INN from 1.0 V through an ammeter, INP on top of it
Vinn INNS 0 PWL(0 1.0 {tstep} 1.0 {tstep+5n} {1.0+supply_step}) AC 1
Vkick INNS INN 0
Vdiff INP INNS PWL(0 {od-0.65*main} 250n {od-0.65*main} 251n {od+od_main*main}
+ 500n {od+od_main*main} 501n {od-od_main*main} 750n {od-od_main*main} 751n {od}) AC {ac_inp-1}

Xdut VDD 0 INP INN CLK IBIAS 0 VDD OUT oleslope_comparator
Cgate OUT 0 5f


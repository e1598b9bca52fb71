* comparator bench sources and load
.param vdd=1.8
.param od_main=0.5m
.param main=1
.param strobe=1
.param od=0
.param ttie=1
.param supply_step=0
.param step_ns=0
.param tstep={623n + step_ns*1n}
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

* Zero until the rising edge at 250 ns and strobe from the one at 500 ns. Each
* phase changes 1 ns after its edge, as from the sequencer's flip-flops.
Vcz CZ 0 PWL(0 {vdd} 251n {vdd} 252n 0)
Vstb STB 0 PWL(0 0 501n 0 502n {vdd*strobe})

* INN from 1.0 V through an ammeter, INP on top of it, tied to INN until 500 ns and from ttie
Vinn INNS 0 PWL(0 1.0 {tstep} 1.0 {tstep+5n} {1.0+supply_step}) AC 1
Vkick INNS INN 0
Vdiff INP INNS PWL(0 0 500n 0 501n {od-0.65*main} 750n {od-0.65*main} 751n {od+od_main*main}
+ 1000n {od+od_main*main} 1001n {od-od_main*main} 1250n {od-od_main*main} 1251n {od}
+ {ttie} {od} {ttie+1n} 0) AC {ac_inp-1}

Xdut VDD 0 INP INN CLK IBIAS CZ STB OUT oleslope_comparator
Cgate OUT 0 5f

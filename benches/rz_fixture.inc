* nulling resistor bench sources and instances
Vdd vdd 0 {vdd}
Vchop chop 0 {chop*vdd}

* OUT shorted for AC through an ammeter, DC held by a follower loop through 1 GH
Vvcm_short vcm_short_source 0 1.0
Rvcm_short vcm_short_source inp_short 1k
Xcore vdd 0 inp_short inn_short out_short ib_short chop oleslope_core
Xib_short ib_short ib_short 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Lfb_short out_short inn_short 1e9
Cdrive_short inn_short drive 1
Cshort out_short short 1
Vshort short 0 0

* open-loop gain with OUT free, the same follower loop
Vvcm_open vcm_open_source 0 1.0
Rvcm_open vcm_open_source inp_open 1k
Xcore_open vdd 0 inp_open inn_open out_open ib_open chop oleslope_core
Xib_open ib_open ib_open 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Lfb_open out_open inn_open 1e9
Cdrive_open inn_open drive 1

Vdrive drive 0 dc 0 ac 1

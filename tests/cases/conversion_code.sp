conversion measures on a known pair
* expect code 180 0.001
* expect code_error_lsb -12 0.001
* expect over 0 0.001
* expect under 1 0.001
* expect paired_first 0 0.001
* expect pair_code 190 0.001
* expect pair_error_lsb -2 0.001
* expect own_first 180 0.001
* expect own_second -1 0.001
* expect own_second_error_lsb -193 0.001
* expect idd_ua 100 0.1
.param vin_fs=0.75
.param frame_end=20u

* 18k from 1.8 V draws 100 uA; the 1 mA after the first frame must not count
Vdd vdd 0 1.8
Rload vdd 0 18k
Ilate vdd 0 pwl(0 0 20.01u 0 20.02u 1m)

* old code 18 until valid rises, then 180 on its own, then the pair's 190 with paired high
* Bits reversed would read 45, and an own count without its sign bit would read 1023.
Vvalid valid 0 pwl(0 0 10u 0 10.001u 1 10.25u 1 10.251u 0 30u 0 30.001u 1 30.25u 1 30.251u 0)
Vpaired paired 0 pwl(0 0 30u 0 30.001u 1)
Vcode code_in 0 pwl(0 18 10u 18 10.001u 180 30u 180 30.001u 190)
Vown own_in 0 pwl(0 0 10u 0 10.001u 180 30u 180 30.001u -1)
Vovf ovf 0 0
Vudf udf 0 1
.include code_bits.inc
.include own_bits.inc

.tran 10n 35u
.include ../../benches/conversion.inc
.end

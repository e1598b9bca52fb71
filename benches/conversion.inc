* conversion measures
.include code.inc
.include own.inc

* read the first frame's own code at the end of the valid pulse, when every bit has settled
.meas tran code find v(code_value) when v(valid)=0.5 fall=1
.meas tran code_error_lsb param='code - 256*vin_fs'
.meas tran over find v(ovf) when v(valid)=0.5 fall=1
.meas tran under find v(udf) when v(valid)=0.5 fall=1
.meas tran paired_first find v(paired) when v(valid)=0.5 fall=1

* read the first code that combines two frames, and the own count of the frame that ends it
.meas tran pair_code find v(code_value) when v(valid_paired)=0.5 fall=1
.meas tran pair_error_lsb param='pair_code - 256*vin_fs'
.meas tran own_first find v(own_value) when v(valid)=0.5 fall=1
.meas tran own_second find v(own_value) when v(valid)=0.5 fall=2
.meas tran own_second_error_lsb param='own_second - 256*vin_fs'

* average the supply current over the first frame
.meas tran idd avg i(Vdd) from=0 to={frame_end}
.meas tran idd_ua param='-idd*1e6'

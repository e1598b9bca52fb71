* conversion measures
.include code.inc

* read the code at the end of the valid pulse, when every bit has settled
.meas tran code find v(code_value) when v(valid)=0.5 fall=1
.meas tran code_error_lsb param='code - 256*vin_fs'
.meas tran over find v(ovf) when v(valid)=0.5 fall=1
.meas tran under find v(udf) when v(valid)=0.5 fall=1

* average the supply current over the converted frame
.meas tran idd avg i(Vdd) from=0 to={frame_end}
.meas tran idd_ua param='-idd*1e6'

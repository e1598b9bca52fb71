* out-of-range measures
.include code.inc

* read the first frame's code and flags, then the second frame's code
.meas tran code_first find v(code_value) when v(valid)=0.5 fall=1
.meas tran over_first find v(ovf) when v(valid)=0.5 fall=1
.meas tran under_first find v(udf) when v(valid)=0.5 fall=1
.meas tran code find v(code_value) when v(valid)=0.5 fall=2
.meas tran code_error_lsb param='code - 256*vin_fs'

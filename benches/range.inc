* out-of-range measures

* read the first frame's code and flags, then the second frame's code
.meas tran code_first find par('v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 128*v(code7)') when v(valid)=0.5 fall=1
.meas tran over_first find v(ovf) when v(valid)=0.5 fall=1
.meas tran under_first find v(udf) when v(valid)=0.5 fall=1
.meas tran code find par('v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 128*v(code7)') when v(valid)=0.5 fall=2
.meas tran code_error_lsb param='code - 256*vin_fs'

* ripple measures

* read each frame's code at the end of its valid pulse
.meas tran code_clean find par('v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 128*v(code7)') when v(valid)=0.5 fall=1
.meas tran code_ripple1 find par('v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 128*v(code7)') when v(valid)=0.5 fall=2
.meas tran code_ripple2 find par('v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 128*v(code7)') when v(valid)=0.5 fall=3
.meas tran code_ripple3 find par('v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 128*v(code7)') when v(valid)=0.5 fall=4
.meas tran code_ripple4 find par('v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
+ + 32*v(code5) + 64*v(code6) + 128*v(code7)') when v(valid)=0.5 fall=5

* shift of each rippled frame from the clean one
.meas tran code_shift_lsb param='code_ripple1 - code_clean'
.meas tran code_shift_lsb param='code_ripple2 - code_clean'
.meas tran code_shift_lsb param='code_ripple3 - code_clean'
.meas tran code_shift_lsb param='code_ripple4 - code_clean'

* OUT less INN at the first strobe at or after a ripple edge in DEINTEGRATE
.meas tran out_less_inn_mv find par('(v(xadc.out) - v(xadc.inn))*1e3')
+ at={frame_end + (276 + ceil((ripple_delay_ns*1n - tclk/2)/tclk))*tclk + tclk/2}

* ripple measures
.include code.inc

* read the clean frame's code and the rippled frame's code at the end of each valid pulse
.meas tran code_clean find v(code_value) when v(valid)=0.5 fall=1
.meas tran code_ripple find v(code_value) when v(valid)=0.5 fall=2
.meas tran code_shift_lsb param='code_ripple - code_clean'

* OUT less INN at the first strobe at or after the ripple edge next to the mid-scale crossing
* The clean frame at the same frame phase is subtracted, which leaves the ripple's own share.
.param strobe_tick={404 + ceil((ripple_delay_ns*1n - tclk/2)/tclk)}
.meas tran out_less_inn_clean_mv find par('(v(xadc.out) - v(xadc.inn))*1e3')
+ at={frame_end - frame + strobe_tick*tclk + tclk/2}
.meas tran out_less_inn_mv find par('(v(xadc.out) - v(xadc.inn))*1e3')
+ at={frame_end + strobe_tick*tclk + tclk/2}
.meas tran ripple_at_strobe_mv param='out_less_inn_mv - out_less_inn_clean_mv'

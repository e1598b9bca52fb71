* ripple measures
.include code.inc
.include own.inc

* read each frame's own count at the end of its valid pulse, PHI_CHOP high in the odd frames
.meas tran clean_high find v(own_value) when v(valid)=0.5 fall=1
.meas tran clean_low find v(own_value) when v(valid)=0.5 fall=2
.meas tran ripple_3 find v(own_value) when v(valid)=0.5 fall=3
.meas tran ripple_4 find v(own_value) when v(valid)=0.5 fall=4
.meas tran ripple_5 find v(own_value) when v(valid)=0.5 fall=5
.meas tran ripple_6 find v(own_value) when v(valid)=0.5 fall=6

* shift of each rippled frame from the clean frame in its own chopper state
.meas tran shift_3_lsb param='ripple_3 - clean_high'
.meas tran shift_4_lsb param='ripple_4 - clean_low'
.meas tran shift_5_lsb param='ripple_5 - clean_high'
.meas tran shift_6_lsb param='ripple_6 - clean_low'

* read the clean frames' pair code and the codes of the three pairs of rippled frames
.meas tran pair_clean find v(code_value) when v(valid_paired)=0.5 fall=1
.meas tran pair_4 find v(code_value) when v(valid_paired)=0.5 fall=3
.meas tran pair_5 find v(code_value) when v(valid_paired)=0.5 fall=4
.meas tran pair_6 find v(code_value) when v(valid_paired)=0.5 fall=5
.meas tran pair_shift_4_lsb param='pair_4 - pair_clean'
.meas tran pair_shift_5_lsb param='pair_5 - pair_clean'
.meas tran pair_shift_6_lsb param='pair_6 - pair_clean'

* take the largest shift in each group and over all, the first of equal ones
.meas tran shift_high_lsb param='abs(shift_3_lsb) >= abs(shift_5_lsb) ? shift_3_lsb : shift_5_lsb'
.meas tran shift_low_lsb param='abs(shift_4_lsb) >= abs(shift_6_lsb) ? shift_4_lsb : shift_6_lsb'
.meas tran pair_shift_late_lsb param='abs(pair_shift_5_lsb) >= abs(pair_shift_6_lsb) ? pair_shift_5_lsb : pair_shift_6_lsb'
.meas tran pair_shift_lsb param='abs(pair_shift_4_lsb) >= abs(pair_shift_late_lsb) ? pair_shift_4_lsb : pair_shift_late_lsb'
.meas tran frame_shift_lsb param='abs(shift_high_lsb) >= abs(shift_low_lsb) ? shift_high_lsb : shift_low_lsb'
.meas tran code_shift_lsb param='abs(frame_shift_lsb) >= abs(pair_shift_lsb) ? frame_shift_lsb : pair_shift_lsb'

* OUT less INN at the first strobe at or after the ripple edge next to the mid-scale crossing
* The clean frame in the same chopper state at the same frame clock is subtracted, which
* leaves the ripple's own share.
.param delay_4_ns={ripple_delay_ns + 750 - 1000*floor((ripple_delay_ns + 750)/1000)}
.param delay_5_ns={ripple_delay_ns + 500 - 1000*floor((ripple_delay_ns + 500)/1000)}
.param delay_6_ns={ripple_delay_ns + 250 - 1000*floor((ripple_delay_ns + 250)/1000)}
.param strobe_3={404 + ceil((ripple_delay_ns*1n - tclk/2)/tclk)}
.param strobe_4={404 + ceil((delay_4_ns*1n - tclk/2)/tclk)}
.param strobe_5={404 + ceil((delay_5_ns*1n - tclk/2)/tclk)}
.param strobe_6={404 + ceil((delay_6_ns*1n - tclk/2)/tclk)}
.meas tran clean_3_mv find par('(v(xadc.out) - v(xadc.inn))*1e3') at={frame_end - frame + strobe_3*tclk + tclk/2}
.meas tran clean_4_mv find par('(v(xadc.out) - v(xadc.inn))*1e3') at={frame_end + strobe_4*tclk + tclk/2}
.meas tran clean_5_mv find par('(v(xadc.out) - v(xadc.inn))*1e3') at={frame_end - frame + strobe_5*tclk + tclk/2}
.meas tran clean_6_mv find par('(v(xadc.out) - v(xadc.inn))*1e3') at={frame_end + strobe_6*tclk + tclk/2}
.meas tran rippled_3_mv find par('(v(xadc.out) - v(xadc.inn))*1e3') at={frame_end + frame + strobe_3*tclk + tclk/2}
.meas tran rippled_4_mv find par('(v(xadc.out) - v(xadc.inn))*1e3') at={frame_end + 2*frame + strobe_4*tclk + tclk/2}
.meas tran rippled_5_mv find par('(v(xadc.out) - v(xadc.inn))*1e3') at={frame_end + 3*frame + strobe_5*tclk + tclk/2}
.meas tran rippled_6_mv find par('(v(xadc.out) - v(xadc.inn))*1e3') at={frame_end + 4*frame + strobe_6*tclk + tclk/2}
.meas tran at_strobe_3_mv param='rippled_3_mv - clean_3_mv'
.meas tran at_strobe_4_mv param='rippled_4_mv - clean_4_mv'
.meas tran at_strobe_5_mv param='rippled_5_mv - clean_5_mv'
.meas tran at_strobe_6_mv param='rippled_6_mv - clean_6_mv'
.meas tran at_strobe_high_mv param='abs(at_strobe_3_mv) >= abs(at_strobe_5_mv) ? at_strobe_3_mv : at_strobe_5_mv'
.meas tran at_strobe_low_mv param='abs(at_strobe_4_mv) >= abs(at_strobe_6_mv) ? at_strobe_4_mv : at_strobe_6_mv'
.meas tran ripple_at_strobe_mv param='abs(at_strobe_high_mv) >= abs(at_strobe_low_mv) ? at_strobe_high_mv : at_strobe_low_mv'

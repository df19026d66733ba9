* Calibration logic and its kit buffers
* The including deck sets vdd and tstop and supplies the buffers from drive.

* calibration logic, co-simulated
aread [clk rst_n cmp_q] [clk_d rst_n_d cmp_q_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
alogic [clk_d rst_n_d cmp_q_d] [code5_d code4_d code3_d code2_d code1_d code0_d rep_on_d rep_rst_d rep_pre_d cmp_clk_d done_d fail_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["./poltune_cal.vvp"]
adrive [code5_d code4_d code3_d code2_d code1_d code0_d rep_on_d rep_rst_d rep_pre_d cmp_clk_d done_d fail_d]
+ [code5_l code4_l code3_l code2_l code1_l code0_l rep_on_l rep_rst_l rep_pre_l cmp_clk_l done_l fail_l] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* one kit buffer on each logic output
xb5 code5 code5_l drive vss sg13g2_buf_1
xb4 code4 code4_l drive vss sg13g2_buf_1
xb3 code3 code3_l drive vss sg13g2_buf_1
xb2 code2 code2_l drive vss sg13g2_buf_1
xb1 code1 code1_l drive vss sg13g2_buf_1
xb0 code0 code0_l drive vss sg13g2_buf_1
xbon rep_on rep_on_l drive vss sg13g2_buf_1
xbrst rep_rst rep_rst_l drive vss sg13g2_buf_1
xbpre rep_pre rep_pre_l drive vss sg13g2_buf_1
xbclk cmp_clk cmp_clk_l drive vss sg13g2_buf_1
xbdone done done_l drive vss sg13g2_buf_1
xbfail fail fail_l drive vss sg13g2_buf_1

* reset release, first clock edge, done, and the landed state
.meas tran t_first_edge when v(clk)={vdd/2} rise=1
.meas tran t_release when v(rst_n)={vdd/2} rise=1
.meas tran t_done when v(done)={vdd/2} rise=1
.meas tran end_code5 find v(code5) at={tstop-0.1u}
.meas tran end_code4 find v(code4) at={tstop-0.1u}
.meas tran end_code3 find v(code3) at={tstop-0.1u}
.meas tran end_code2 find v(code2) at={tstop-0.1u}
.meas tran end_code1 find v(code1) at={tstop-0.1u}
.meas tran end_code0 find v(code0) at={tstop-0.1u}
.meas tran end_done find v(done) at={tstop-0.1u}
.meas tran end_fail find v(fail) at={tstop-0.1u}
.meas tran end_vdd find v(vdd) at={tstop-0.1u}

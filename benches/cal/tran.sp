poltune calibration from reset release to done
.include header.spice
.include cells.spice
.include $ROOT/spice/poltune_ana.spice

* the runner sets the tone amplitude (tone)
.param trelease=5.2u tstop=172u ftone=100k

* The analog block comes first, so that its mismatch draws match those of the AC deck.
xana vdd vss in1 in2 in3 in4 out vcm ibias code0 code1 code2 code3 code4 code5 rep_on rep_rst rep_pre cmp_clk cmp_q poltune_ana

* supply, bias and clock
* The kit buffers have a supply of their own (drive), so that i(vdd) is the analog circuit's alone.
vdd vdd 0 {vdd}
vss vss 0 0
vdrive drive 0 {vdd}
ibias vdd ibias 0.5u
vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclock clock_source clock_in 1k
xclock clk clock_in drive vss sg13g2_buf_1
vreset reset_source 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
rreset reset_source reset_in 1k
xreset rst_n reset_in drive vss sg13g2_buf_1

* filter inputs at vcm through the source impedance, a tone at in3, out loaded
vtone tone vcm sin(0 {tone} {ftone})
rin3 in3 tone 10k
rin1 in1 vcm 10k
rin2 in2 vcm 10k
rin4 in4 vcm 10k
xload out vss cparasitic C=0.2p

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

.tran 5n {tstop} 0 100n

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

* analog supply current over the last 20 us and the 20 us before, vdd and ibias together
.meas tran vdd_current avg i(vdd) from={tstop-20u} to={tstop}
.meas tran vdd_current_before avg i(vdd) from={tstop-40u} to={tstop-20u}

* tone amplitude at out over the last 20 us, two periods
.meas tran out_high max v(out) from={tstop-20u} to={tstop}
.meas tran out_low min v(out) from={tstop-20u} to={tstop}

.control
save clk rst_n done fail code0 code1 code2 code3 code4 code5 vdd rep_rst rep_pre cmp_clk cmp_q out xana.z xana.t_thr xana.inp xana.inn vdd#branch
run
wrdata calibration.txt v(xana.z) v(xana.t_thr) v(cmp_clk) v(rep_rst) v(cmp_q) v(out) v(xana.inp) v(xana.inn)
quit
.endc
.end

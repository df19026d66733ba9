poltune calibration logic alone on transistors
.include header.spice
.include cells.spice
.include $ROOT/build/logic/poltune_cal.spice

* the runner sets the stop time (tstop), 13 us after done in the analog run's time

* supply of the logic alone
vdd vdd 0 {vdd}
vss vss 0 0

* clock, reset and comparator decisions of the analog run, through 1 kOhm and a pin load
* The runner writes them, with the search at five times the clock rate (idd.tcl).
* A kit buffer between source and clk made this run stop with 'timestep too small' at a
* clock edge, so the pins are driven straight through the source impedance.
.include drive.spice
rclock clock_source clk 1k
xw_clk clk vss cparasitic C=5f
rreset reset_source rst_n 1k
xw_rst rst_n vss cparasitic C=5f
rdecide decide_source cmp_q 1k
xw_cmp cmp_q vss cparasitic C=5f

xlogic clk rst_n cmp_q code5 code4 code3 code2 code1 code0 rep_on rep_rst rep_pre cmp_clk done fail vdd vss poltune_cal

* output loads, estimated
* The outputs are static after done, so their loads do not enter the averaged current.
xw5 code5 vss cparasitic C=5f
xw4 code4 vss cparasitic C=5f
xw3 code3 vss cparasitic C=5f
xw2 code2 vss cparasitic C=5f
xw1 code1 vss cparasitic C=5f
xw0 code0 vss cparasitic C=5f
xwon rep_on vss cparasitic C=5f
xwrst rep_rst vss cparasitic C=5f
xwpre rep_pre vss cparasitic C=5f
xwcmp cmp_clk vss cparasitic C=5f
xwdone done vss cparasitic C=5f
xwfail fail vss cparasitic C=5f

* reltol 1e-5 with a 5 ns step: looser tolerances or a longer step stop with 'timestep too
* small' at a clock edge (design notes)
.option reltol=1e-5
.tran 5n {tstop}

* done and the landed state, to be compared with the analog run
.meas tran t_done when v(done)={vdd/2} rise=1
.meas tran end_code5 find v(code5) at={tstop-0.1u}
.meas tran end_code4 find v(code4) at={tstop-0.1u}
.meas tran end_code3 find v(code3) at={tstop-0.1u}
.meas tran end_code2 find v(code2) at={tstop-0.1u}
.meas tran end_code1 find v(code1) at={tstop-0.1u}
.meas tran end_code0 find v(code0) at={tstop-0.1u}
.meas tran end_done find v(done) at={tstop-0.1u}
.meas tran end_fail find v(fail) at={tstop-0.1u}

* the logic's own supply current over two 5 us windows from 3 us after done
.meas tran vdd_current avg i(vdd) from={tstop-5u} to={tstop}
.meas tran vdd_current_before avg i(vdd) from={tstop-10u} to={tstop-5u}

.control
save clk rst_n cmp_q done fail code0 code1 code2 code3 code4 code5 vdd#branch
run
quit
.endc
.end

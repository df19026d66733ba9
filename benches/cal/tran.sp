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

.include $ROOT/benches/cal/logic.spice

.tran 5n {tstop} 0 100n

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

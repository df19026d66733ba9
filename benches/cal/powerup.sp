poltune calibration after power-up
.include header.spice
.include cells.spice
.include $ROOT/spice/poltune_ana.spice

* the runner sets the wait from the end of the supply ramp to reset release (twait)
.param tramp=2u trelease={tramp+twait} tstop={trelease+90u}

xana vdd vss in1 in2 in3 in4 out vcm ibias code0 code1 code2 code3 code4 code5 rep_on rep_rst rep_pre cmp_clk cmp_q poltune_ana

* supply and bias ramp up from 0 V together, with the clock running from the start
* The kit buffers, like the logic they stand for, ramp with the supply.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vdrive drive 0 pwl(0 0 {tramp} {vdd})
ibias vdd ibias pwl(0 0 {tramp} 0.5u)
vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclock clock_source clock_in 1k
xclock clk clock_in drive vss sg13g2_buf_1
vreset reset_source 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
rreset reset_source reset_in 1k
xreset rst_n reset_in drive vss sg13g2_buf_1

* filter inputs at vcm through the source impedance, out loaded
rin3 in3 vcm 10k
rin1 in1 vcm 10k
rin2 in2 vcm 10k
rin4 in4 vcm 10k
xload out vss cparasitic C=0.2p

.include $ROOT/benches/cal/logic.spice

.tran 5n {tstop} 0 100n

.control
save clk rst_n done fail code0 code1 code2 code3 code4 code5 vdd
run
quit
.endc
.end

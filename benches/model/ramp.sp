poltune model parameters: one replica ramp with the calibration's control sequence
.include header.spice
.include cells.spice

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 0.5u

* ramp code from the runner, held from reset
vcode5 code5 0 {code5*vdd}
vcode4 code4 0 {code4*vdd}
vcode3 code3 0 {code3*vdd}
vcode2 code2 0 {code2*vdd}
vcode1 code1 0 {code1*vdd}
vcode0 code0 0 {code0*vdd}

* controls through 1 kOhm, 1 ns edges, as the logic drives them from the first clock edge E0 at 1 us
* rep_on rises at E0, z is precharged in the second half of E2, auto-zero runs from reset to
* the release at E8, and the strobe comes at E16.
vrep_on on_src 0 pwl(0 0 1u 0 1.001u {vdd})
rrep_on on_src rep_on 1k
xw_on rep_on vss cparasitic C=5f
vrep_pre pre_src 0 pwl(0 0 3.5u 0 3.501u {vdd} 4u {vdd} 4.001u 0)
rrep_pre pre_src rep_pre 1k
xw_pre rep_pre vss cparasitic C=5f
vrep_rst rst_src 0 pwl(0 {vdd} 9u {vdd} 9.001u 0)
rrep_rst rst_src rep_rst 1k
xw_rst rep_rst vss cparasitic C=5f
vcmp_clk cmp_clk 0 0

* analog block as in poltune_ana
xdac vdd vss ibias code0 code1 code2 code3 code4 code5 rep_on tf1 ts1 tf2 ts2 tf3 ts3 tfr gmdac
xcore vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 t_cm t_step rep_rst rep_pre z tfr core
xstring vdd vss rep_on t_cm t_step t_thr rstring
xsense vdd vss z t_thr rep_rst rep_pre inp inn ramp_sense
xcmp vdd vss inp inn cmp_clk cmp_q strongarm
xvcm vdd vss vcm vcmgen
xw_z z vss cparasitic C=10f
xw_thr t_thr vss cparasitic C=10f
xw_clk cmp_clk vss cparasitic C=5f

* filter idle: inputs at vcm through the source impedance, out loaded
rin1 in1 vcm 10k
rin2 in2 vcm 10k
rin3 in3 vcm 10k
rin4 in4 vcm 10k
xload out vss cparasitic C=0.2p

.control
save vdd z xcore.xreplica_n t_cm t_step inp rep_rst
tran 5n 17.1u 0 20n
let n = v(xcore.xreplica_n)
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let auto_zero = v(rep_rst)
wrdata ramp.txt supply auto_zero z n t_cm t_step inp
quit
.endc
.end

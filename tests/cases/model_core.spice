* core, a cut-down extracted netlist for the model parameter tests
.subckt core vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 t_cm t_step rep_rst rep_pre z tfr
X1 xfilter_xloop_v1 xfilter_xloop_v1c vss rppd l=9u w=1u
X2 xfilter_xloop_v2c xfilter_xloop_v2 vss rppd l=9u w=1u
X3 xfilter_xloop_v1c vss cap_cmim l=36.5u w=36.5u
X4 tf3 out xfilter_xloop_xvdta3_fm2 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X5 out vcm xfilter_xloop_xvdta3_fm2 vss sg13_lv_nmos ad=2.85p pd=15.38u as=5.1p ps=30.68u
+ w=15u l=1.5u pre_layout=0
X6 z vss cap_cmim l=36.5u w=36.5u
X7 tf1 out xfilter_xloop_xvdta1_fm2 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X8 xreplica_n vss cap_cmim l=25.8u w=25.8u
Cw0 out vss 8.2e-15
.ends core
.subckt ramp_sense vdd vss z ref rep_rst rep_pre inp inn
X0 vss inn cap_cmim l=18.2u w=18.2u
X1 z inp cap_cmim l=18.2u w=18.2u
X2 inp vss cap_cmim l=8.29u w=8.29u
X3 inn step cap_cmim l=8.3u w=8.3u
.ends ramp_sense

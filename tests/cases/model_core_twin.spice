* core with two leads on v1, which the probe copy must refuse
.subckt core vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 t_cm t_step rep_rst rep_pre z tfr
X1 xfilter_xloop_v1 xfilter_xloop_v1c vss rppd l=9u w=1u
X2 xfilter_xloop_v1c xfilter_xloop_v1 vss rppd l=9u w=1u
X3 xfilter_xloop_v2 xfilter_xloop_v2c vss rppd l=9u w=1u
X4 tf3 out xfilter_xloop_xvdta3_fm2 vss sg13_lv_nmos w=2u l=1u
X6 z vss cap_cmim l=36.5u w=36.5u
X7 z vss cap_cmim l=36.5u w=36.5u
.ends core

* poltune_ana
.include core.spice

.subckt poltune_ana vdd vss in1 in2 in3 in4 out vcm ibias code0 code1 code2 code3 code4 code5 rep_on rep_rst rep_pre cmp_clk cmp_q
xcore vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 t_cm t_step rep_rst rep_pre z tfr core
xdac vdd vss ibias code0 code1 code2 code3 code4 code5 rep_on tf1 ts1 tf2 ts2 tf3 ts3 tfr gmdac
xstring vdd vss rep_on t_cm t_step t_thr rstring
* compare the ramp's rise with the threshold charge
* t_thr sets only the comparator's common mode. At vcm the floating inputs pulled the filter's
* reference down when calibration started.
xsense vdd vss z t_thr rep_rst rep_pre inp inn ramp_sense
xcmp vdd vss inp inn cmp_clk cmp_q strongarm
xvcm vdd vss vcm vcmgen

* wire loads, estimated
xw_z z vss cparasitic C=10f
xw_thr t_thr vss cparasitic C=10f
xw_clk cmp_clk vss cparasitic C=5f
.ends poltune_ana

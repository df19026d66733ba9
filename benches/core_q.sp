poltune core bandpass Q with bench-fed tails
.include ../spice/core.spice

* feed supply and the common mode
vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vdd/2}

* sink the tails at the nominal unit: gm tails 5 units, k gm tails 10, gm/5 tails 1
.param unit=72n
itf1 tf1 vss {5*unit}
its1 ts1 vss {5*unit}
itf2 tf2 vss {1*unit}
its2 ts2 vss {10*unit}
itf3 tf3 vss {10*unit}
its3 ts3 vss {1*unit}

* hold the replica in auto-zero, on its own tail
itfr tfr vss {5*unit}
vt_cm t_cm 0 {vdd/2}
vt_step t_step 0 {vdd/2}
vrep_rst rep_rst 0 {vdd}
vrep_pre rep_pre 0 0

* drive in3 through the source impedance, the other inputs at vcm
vsrc src vcm dc 0 ac 1
rin3 in3 src 10k
rin1 in1 vcm 10k
rin2 in2 vcm 10k
rin4 in4 vcm 10k
xload out vss cparasitic C=0.2p

xcore vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 t_cm t_step rep_rst rep_pre z tfr core

.save v(out) v(src)

.control
ac dec 200 10k 1meg
set wr_singlescale
set wr_vecnames
let h = v(out)/v(src)
wrdata core_q.txt h
.endc
.end

* core
.include filter.spice
.include replica.spice

.subckt core vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 t_cm t_step rep_rst rep_pre z tfr
xfilter vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 filter
xreplica vdd vss t_cm t_step rep_rst rep_pre z tfr replica

* MIM dummies around the capacitor array
* They give the edge units of C1 and C2 the neighbours that Crep has: strips along the sides,
* squares at the corners. Both plates are on vss, so they carry no signal and LVS drops them.
xdummy_bottom1 vss vss cap_cmim w=36.5u l=10u m=1
xdummy_bottom2 vss vss cap_cmim w=36.5u l=10u m=1
xdummy_bottom3 vss vss cap_cmim w=36.5u l=10u m=1
xdummy_top1 vss vss cap_cmim w=36.5u l=10u m=1
xdummy_top2 vss vss cap_cmim w=36.5u l=10u m=1
xdummy_top3 vss vss cap_cmim w=36.5u l=10u m=1
xdummy_left1 vss vss cap_cmim w=10u l=36.5u m=1
xdummy_left2 vss vss cap_cmim w=10u l=36.5u m=1
xdummy_left3 vss vss cap_cmim w=10u l=36.5u m=1
xdummy_right1 vss vss cap_cmim w=10u l=36.5u m=1
xdummy_right2 vss vss cap_cmim w=10u l=36.5u m=1
xdummy_right3 vss vss cap_cmim w=10u l=36.5u m=1
xdummy_corner1 vss vss cap_cmim w=10u l=10u m=1
xdummy_corner2 vss vss cap_cmim w=10u l=10u m=1
xdummy_corner3 vss vss cap_cmim w=10u l=10u m=1
xdummy_corner4 vss vss cap_cmim w=10u l=10u m=1
.ends core

* filter

.subckt filter vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3
xloop vdd vss in1 in2 in3 in4 out out vcm tf1 ts1 tf2 ts2 tf3 ts3 filter_loop
.ends filter

* The n input of VDTA3 is a port of its own, so that the loop-gain bench can open the out loop there.
.subckt filter_loop vdd vss in1 in2 in3 in4 out out_sense vcm tf1 ts1 tf2 ts2 tf3 ts3

* three VDTAs
xvdta1 vdd vss in1 out v1 v2 xn1 vcm tf1 ts1 vdta
xvdta2 vdd vss in3 in2 v2 out xn2 vcm tf2 ts2 vdta
xvdta3 vdd vss in4 out_sense out xp3 v2 vcm tf3 ts3 vdta

* C1 and C2, four 2 pF units each
xc1a v1c vss cap_cmim w=36.5u l=36.5u m=1
xc1b v1c vss cap_cmim w=36.5u l=36.5u m=1
xc1c v1c vss cap_cmim w=36.5u l=36.5u m=1
xc1d v1c vss cap_cmim w=36.5u l=36.5u m=1
xc2a v2c vss cap_cmim w=36.5u l=36.5u m=1
xc2b v2c vss cap_cmim w=36.5u l=36.5u m=1
xc2c v2c vss cap_cmim w=36.5u l=36.5u m=1
xc2d v2c vss cap_cmim w=36.5u l=36.5u m=1

* series lead resistors
* About 3 kOhm in series with each capacitor leads by about 0.9 degrees at 100 kHz and cancels most of the mirror and out-pole lag, which would otherwise raise Q and the gain.
* The length is set on the extracted core, whose wiring on the mirror and cascode nodes adds lag that the schematic lacks.
xr1 v1 v1c vss rppd w=1u l=12u m=1 b=0
xr2 v2 v2c vss rppd w=1u l=12u m=1 b=0

* terminate unused outputs
* A diode to vss takes only the mismatch of the idle branch and keeps the node off the rail.
xdn1 xn1 xn1 vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xdn2 xn2 xn2 vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xdp3 xp3 xp3 vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
.ends filter_loop

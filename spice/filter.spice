* filter

.subckt filter vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3
xloop vdd vss in1 in2 in3 in4 out out vcm tf1 ts1 tf2 ts2 tf3 ts3 filter_loop
.ends filter

* The n input of VDTA3 is a port of its own, so that the loop-gain bench can open the out loop there.
.subckt filter_loop vdd vss in1 in2 in3 in4 out out_sense vcm tf1 ts1 tf2 ts2 tf3 ts3

* three VDTAs
* Each S stage has one output. VDTA3 senses vcm against out, so its x is the x- of the other two.
xvdta1 vdd vss in1 out v1 v2 vcm tf1 ts1 v1 vcm vdta
xvdta2 vdd vss in3 in2 v2 out vcm tf2 ts2 v2 vcm vdta
xvdta3 vdd vss in4 out_sense out v2 vcm tf3 ts3 vcm out vdta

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
xr1 v1 v1c vss rppd w=1u l=9u m=1 b=0
xr2 v2 v2c vss rppd w=1u l=9u m=1 b=0

.ends filter_loop

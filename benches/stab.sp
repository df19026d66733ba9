poltune loop gain of the out loop
.include ../spice/filter.spice
.include ../spice/ramp_sense.spice

* feed supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 0.5u

* hold code 32 with the replica and comparator idle
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
vrep_on rep_on 0 0
vrep_rst rep_rst 0 {vdd}
vrep_pre rep_pre 0 0
vcmp_clk cmp_clk 0 0

* tie the inputs to vcm through the source impedance
vsrc src vcm 0
rin3 in3 src 10k
rin1 in1 vcm 10k
rin2 in2 vcm 10k
rin4 in4 vcm 10k
xload out vss cparasitic C=0.2p

* inject current at out, the driving side of the loop break
iinj 0 out dc 0 ac 0

* filter with its out loop opened at the n input of VDTA3, tails and vcm as in poltune_ana
vprobe out out_sense dc 0 ac 0
xfilter vdd vss in1 in2 in3 in4 out out_sense vcm tf1 ts1 tf2 ts2 tf3 ts3 filter_loop
xdac vdd vss ibias code0 code1 code2 code3 code4 code5 rep_on tf1 ts1 tf2 ts2 tf3 ts3 tfr gmdac
xvcm vdd vss vcm vcmgen

* replica in its auto-zero phase at code 24, opened at n: the stage drives Crep, the ramp sense,
* the closed z-n switch and the hold capacitor, and n is driven at the balance point found below
xdac_rep vdd vss ibias_rep c0 c0 c0 c3 c3 c0 vdd parked parked parked parked parked parked tfr gmdac
ibias_rep vdd ibias_rep 0.5u
vcode_lo c0 0 0
vcode_hi c3 0 {vdd}
vparked parked 0 0.3
xstring vdd vss vdd t_cm t_step t_thr rstring
xstage vdd vss t_cm n z x_off t_cm tfr vdd z t_cm vdta
xw_x x_off vss cparasitic C=1f
xcrep z vss cap_cmim w=36.5u l=36.5u m=1
xswitch vdd vss z n_hold vdd tgate
xhold n_hold vss cap_cmim w=25.8u l=25.8u m=1
xsense vdd vss z t_thr rep_rst rep_pre inp inn ramp_sense
xcmp vdd vss inp inn vss cmp_q_rep strongarm
xw_z z vss cparasitic C=30f
vn n 0 dc 0.6 ac 0
xw_n n vss cparasitic C=10f

.save v(out) vprobe#branch v(z) v(t_cm)

.control
* inject a voltage in series with the n input of VDTA3
echo "stab: out loop of VDTA3, voltage injection"
alter @vprobe[acmag] = 1
ac dec 50 1k 1g
let tv = -v(out)/(v(out) - 1)
set voltage_plot = $curplot

* inject a current into out
echo "stab: out loop of VDTA3, current injection"
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 1g
let ip = i(vprobe)
let ti = 1/ip - 1

* combine both injections (Middlebrook) and read the margin at unity gain
* The biquad's own poles bring T close to -1 around f0, so the margin of the out loop is read at its last unity crossing, at a few MHz.
let t = 1/(1/({$voltage_plot}.tv + 1) + 1/(ti + 1)) - 1
let tdb = db(t)
let tph = 180/pi*ph(t)
meas ac t_peak_db max tdb from=300k to=1g
meas ac f_unity when tdb=0 fall=last
meas ac phase_unity find tph when tdb=0 fall=last
let pm_deg = 180 + phase_unity
print pm_deg

* open the replica's auto-zero loop at n, at its balance point
echo "stab: replica auto-zero loop, opened at n"
alter @iinj[acmag] = 0
* coarse over every supply of the corners (t_cm is vdd/2), then fine around the crossing
dc vn 0.45 0.75 0.002
let z_over_cm = v(z) - v(t_cm)
meas dc n_coarse when z_over_cm=0
let n_lo = n_coarse - 0.004
let n_hi = n_coarse + 0.004
dc vn $&n_lo $&n_hi 0.00002
let z_over_cm = v(z) - v(t_cm)
meas dc n_balance when z_over_cm=0
alter vn dc = n_balance
alter @vn[acmag] = 1
ac dec 50 1k 100meg
let tz = -v(z)
let tzdb = db(tz)
let tzph = 180/pi*ph(tz)
meas ac replica_unity when tzdb=0 fall=last
meas ac replica_phase find tzph when tzdb=0 fall=last
let pm_deg = 180 + replica_phase
print pm_deg
.endc
.end

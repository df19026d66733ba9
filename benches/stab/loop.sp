poltune loop gains in the extracted core
.include header.spice
.include cells.spice
.include core_open.spice

* feed supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 0.5u

* hold the filter at code 32 as after done, rep_on low
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
vrep_on rep_on 0 0
xdac vdd vss ibias code0 code1 code2 code3 code4 code5 rep_on tf1 ts1 tf2 ts2 tf3 ts3 tfr_off gmdac

* tie the inputs to vcm through the source impedance
vsrc src vcm 0
rin3 in3 src 10k
rin1 in1 vcm 10k
rin2 in2 vcm 10k
rin4 in4 vcm 10k
xload out vss cparasitic C=0.2p
xvcm vdd vss vcm vcmgen

* hold the replica in auto-zero at code 24 from a DAC of its own, its filter outputs parked
* During the search the filter runs on its held tails, so both loops are closed at once in the product.
ibias_rep vdd ibias_rep 0.5u
vcode_lo c0 0 0
vcode_hi c3 0 {vdd}
vparked parked 0 0.3
xdac_rep vdd vss ibias_rep c0 c0 c0 c3 c3 c0 vdd parked parked parked parked parked parked tfr gmdac
vrep_rst rep_rst 0 {vdd}
vrep_pre rep_pre 0 0
xstring vdd vss vdd t_cm t_step t_thr rstring
xsense vdd vss z t_thr rep_rst rep_pre inp inn ramp_sense
xcmp vdd vss inp inn vss cmp_q strongarm
xw_z z vss cparasitic C=10f
xw_thr t_thr vss cparasitic C=10f

* inject current at out, the driving side of the out loop's break
iinj 0 out dc 0 ac 0

* core with both loops opened: out drives VDTA3's n input through vprobe, and vn drives the
* replica stage's n input while the hold node stays on the closed z-n switch
vprobe out out_sense dc 0 ac 0
vn n_gate 0 dc 0.6 ac 0
xcore vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 t_cm t_step rep_rst rep_pre z tfr out_sense n_gate core_open

.save v(out) vprobe#branch v(z) v(t_cm) v(xcore.xreplica_n)

.control
* find the replica's balance, coarse over every supply of the corners (t_cm is vdd/2), then fine
echo "stab: replica balance at n"
dc vn 0.45 0.75 0.002
let z_over_cm = v(z) - v(t_cm)
meas dc n_coarse when z_over_cm=0
let n_lo = n_coarse - 0.004
let n_hi = n_coarse + 0.004
dc vn $&n_lo $&n_hi 0.00002
let z_over_cm = v(z) - v(t_cm)
meas dc n_balance when z_over_cm=0
alter vn dc = n_balance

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
meas ac out_peak_db max tdb from=300k to=1g
meas ac out_unity_hz when tdb=0 fall=last
meas ac out_phase find tph when tdb=0 fall=last
let out_pm_deg = 180 + out_phase
echo "out_pm_deg = $&out_pm_deg"

* drive the replica stage's n input and read the loop's return at the hold node
echo "stab: replica auto-zero loop, opened at the stage's n input"
alter @iinj[acmag] = 0
alter @vn[acmag] = 1
ac dec 50 1k 100meg
let tz = -v(xcore.xreplica_n)
let tzdb = db(tz)
let tzph = 180/pi*ph(tz)
meas ac replica_unity_hz when tzdb=0 fall=last
meas ac replica_phase find tzph when tzdb=0 fall=last
let replica_pm_deg = 180 + replica_phase
echo "replica_pm_deg = $&replica_pm_deg"
quit
.endc
.end

strongarm offset through the ramp sense

* supply, comparator fed through an ammeter
vdd vdd 0 {vdd}
vss vss 0 0
vsa vdd vdd_sa 0

* string taps, enabled
xstring vdd vss vdd t_cm t_step t_thr rstring
xw_thr t_thr vss cparasitic C=10f

* cycles of 7 us from release at t0; the rise of cycle k is (first + step k) vdd
* The control section repeats these numbers.
.param t0=10u period=7u first=0.192 step=0.0015

* z: a 2 pF unit like the replica's, fed through 100 kOhm
* It rests at vdd/2, rises by the cycle's amount over 2 us from release, holds through the
* strobe, and returns during the precharge.
vshape shape 0 pulse(0 1 {t0} 2u 0.5u 1.5u {period})
bramp ramp 0 v = {vdd/2} + v(shape)*{vdd}*({first} + {step}*max(0, floor((time - {t0} + 1.5e-6)/{period})))
rramp ramp z 100k
xcz z vss cap_cmim w=36.5e-6 l=36.5e-6 m=1
xw_z z vss cparasitic C=10f

* controls through 1 kOhm, 1 ns edges
* release at 0, strobe from 3 to 3.5, precharge from 3.5 to 4, auto-zero from 4 to 7 (us)
vrst rst_src 0 pulse({vdd} 0 {t0} 1n 1n 3.999u {period})
rrst rst_src rep_rst 1k
xw_rst rep_rst vss cparasitic C=5f
vclk clk_src 0 pulse(0 {vdd} {t0 + 3u} 1n 1n 0.499u {period})
rclk clk_src cmp_clk 1k
xw_clk cmp_clk vss cparasitic C=5f
vpre pre_src 0 pulse(0 {vdd} {t0 + 3.5u} 1n 1n 0.499u {period})
rpre pre_src rep_pre 1k
xw_pre rep_pre vss cparasitic C=5f

* ramp sense and comparator as in poltune_ana, q into a logic input
xsense vdd vss z t_thr rep_rst rep_pre inp inn ramp_sense
xcmp vdd_sa vss inp inn cmp_clk cmp_q strongarm
xw_q cmp_q vss cparasitic C=5f

.control
save v(vdd) v(z) v(t_thr) v(inp) v(inn) v(cmp_q) i(vsa)

* sweep the rise from 0.192 to 0.225 vdd in steps of 0.0015 vdd
* Each cycle runs the calibration's sequence on a z that rises and holds, so the first cycle that
* sets q gives the rise at which the comparator flips. A fine sweep then measures it.
echo "strongarm: coarse sweep"
tran 5n 171u 0 20n
let half_vdd = v(vdd)[0]/2
set half = "$&half_vdd"
* The latch comes out of the operating point at mid-supply and may resolve either way before the
* first strobe, so q is read only after the first decision.
meas tran q_first_coarse find v(cmp_q) at=13.4u
if q_first_coarse > $half
  echo "Error: strongarm: the first cycle of the coarse sweep set q, so the threshold lies below the sweep"
end
meas tran t_flip_coarse when v(cmp_q)=$half rise=1 from=13.4u
let k_coarse = floor((t_flip_coarse - 10e-6)/7e-6)

* sweep again in steps ten times finer, from half a coarse step below the last cycle that kept q low
echo "strongarm: fine sweep"
let first_fine = 0.192 + 0.0015*(k_coarse - 1.5)
alterparam first = $&first_fine
alterparam step = 0.00015
reset
tran 5n 164u 0 20n
meas tran q_first_fine find v(cmp_q) at=13.4u
if q_first_fine > $half
  echo "Error: strongarm: the first cycle of the fine sweep set q"
end
meas tran t_flip when v(cmp_q)=$half rise=1 from=13.4u
let k_fine = floor((t_flip - 10e-6)/7e-6)

* sample the cycle that set q and the one before, 5 ns before release and strobe
let t_release = 10e-6 + k_fine*7e-6
let t_strobe = t_release + 3e-6
let t_release_before = t_release - 7e-6
let t_strobe_before = t_strobe - 7e-6
let t_release_sample = t_release - 5e-9
let t_strobe_sample = t_strobe - 5e-9
let t_release_before_sample = t_release_before - 5e-9
let t_strobe_before_sample = t_strobe_before - 5e-9
let t_ramp_a = t_release + 0.8e-6
let t_ramp_b = t_release + 1.8e-6
let t_rejoin = t_release + 4e-6
let t_rejoin_sample = t_rejoin - 5e-9
let t_next_sample = t_release + 7e-6 - 5e-9
let t_idle_from = t_release + 5e-6
let t_idle_to = t_release + 6.9e-6
set release = "$&t_release_sample"
set strobe = "$&t_strobe_sample"
set release_before = "$&t_release_before_sample"
set strobe_before = "$&t_strobe_before_sample"
set ramp_a = "$&t_ramp_a"
set ramp_b = "$&t_ramp_b"
set rejoin = "$&t_rejoin"
set rejoin_sample = "$&t_rejoin_sample"
set next = "$&t_next_sample"
set idle_from = "$&t_idle_from"
set idle_to = "$&t_idle_to"
meas tran z_release find v(z) at=$release
meas tran z_strobe find v(z) at=$strobe
meas tran z_release_before find v(z) at=$release_before
meas tran z_strobe_before find v(z) at=$strobe_before
meas tran inp_strobe find v(inp) at=$strobe
meas tran inn_strobe find v(inn) at=$strobe
meas tran inp_strobe_before find v(inp) at=$strobe_before
meas tran inn_strobe_before find v(inn) at=$strobe_before
meas tran inp_a find v(inp) at=$ramp_a
meas tran inp_b find v(inp) at=$ramp_b
meas tran z_a find v(z) at=$ramp_a
meas tran z_b find v(z) at=$ramp_b
meas tran thr_quiet find v(t_thr) at=$rejoin_sample
meas tran thr_min min v(t_thr) from=$rejoin to=$next
meas tran thr_max max v(t_thr) from=$rejoin to=$next
meas tran thr_next find v(t_thr) at=$next

* report the flip against the rise at which inp meets inn, which an ideal comparator would take
let rise_flip = z_strobe - z_release
let rise_before = z_strobe_before - z_release_before
let thr_rise_mv = (rise_flip + rise_before)/2*1000
let thr_ratio = thr_rise_mv/1000/v(vdd)[0]
let step_mv = (rise_flip - rise_before)*1000
let sense_gain = (inp_b - inp_a)/(z_b - z_a)
let offset_in_mv = ((inp_strobe - inn_strobe) + (inp_strobe_before - inn_strobe_before))/2*1000
let offset_z_mv = offset_in_mv/sense_gain
let cross_rise_mv = thr_rise_mv - offset_z_mv
let cross_ratio = cross_rise_mv/1000/v(vdd)[0]
let delay_ns = (t_flip - t_strobe)*1e9
echo "thr_rise_mv = $&thr_rise_mv"
echo "thr_ratio = $&thr_ratio"
echo "step_mv = $&step_mv"
echo "sense_gain = $&sense_gain"
echo "offset_in_mv = $&offset_in_mv"
echo "offset_z_mv = $&offset_z_mv"
echo "cross_rise_mv = $&cross_rise_mv"
echo "cross_ratio = $&cross_ratio"
echo "delay_ns = $&delay_ns"

* report how far t_thr moves when the sense rejoins it, and where it stands at the next release
let thr_kick_mv = max(abs(thr_max - thr_quiet), abs(thr_min - thr_quiet))*1000
let thr_release_mv = (thr_next - thr_quiet)*1000
echo "thr_kick_mv = $&thr_kick_mv"
echo "thr_release_mv = $&thr_release_mv"

* report idle current with the clock low and q high, late in the auto-zero after the flip
meas tran idle_current avg i(vsa) from=$idle_from to=$idle_to
let idle_na = idle_current*1e9
echo "idle_na = $&idle_na"
.endc
.end

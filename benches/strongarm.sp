strongarm offset from the string taps
* inn is the t_thr tap of a live string, inp a slow ramp on a 2 pF node like the replica's z.

* supply, comparator fed through an ammeter
vdd vdd 0 {vdd}
vsa vdd vdd_sa 0

* string taps, enabled
xstring vdd 0 vdd t_cm t_step t_thr rstring
xw_thr t_thr 0 cparasitic C=10f

* ramp node: 2 pF unit, 0.1 mV/us from 4 mV under the tap
* The 100 kOhm feed lets the node recover between strobes, which come every 1 us here and
* every 12 us in calibration.
* the t_thr tap sits at unit 443 of 640 (xschem/rstring.tcl)
.param vthr_nom={vdd*443/640}
vramp ramp 0 pwl(0 {vthr_nom-4m} 10u {vthr_nom-4m} 90u {vthr_nom+4m})
rramp ramp z 100k
xcz z 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xw_z z 0 cparasitic C=10f

* strobe every 1 us, 100 ns long, through 1 kOhm
vclk clk_src 0 pulse(0 {vdd} 10.5u 200p 200p 100n 1u)
rclk clk_src cmp_clk 1k
xw_clk cmp_clk 0 cparasitic C=5f

* comparator, q into a logic input
xcmp vdd_sa 0 z t_thr cmp_clk cmp_q strongarm
xw_q cmp_q 0 cparasitic C=5f

.control
save v(vdd) v(z) v(t_thr) v(cmp_q) v(cmp_clk) i(vsa)
tran 2n 92u

* find the first strobe that sets q; fails if the offset lies outside the 8 mV sweep
let half_vdd = v(vdd)[0]/2
set half = "$&half_vdd"
meas tran t_flip when v(cmp_q)=$half rise=1 from=11u
let t_strobe = 10.5u + floor((t_flip - 10.5u)/1u)*1u
let t_quiet = t_strobe - 5n
let t_after = t_strobe + 0.4u
let t_settled = t_strobe + 0.95u
set quiet = "$&t_quiet"
set strobe = "$&t_strobe"
set after = "$&t_after"
set settled = "$&t_settled"
meas tran thr_quiet find v(t_thr) at=$quiet
meas tran thr_min min v(t_thr) from=$strobe to=$after
meas tran thr_max max v(t_thr) from=$strobe to=$after
meas tran thr_end find v(t_thr) at=$settled
meas tran z_quiet find v(z) at=$quiet
meas tran z_min min v(z) from=$strobe to=$after
meas tran z_max max v(z) from=$strobe to=$after

* report offset, kick and delay
let offset_mv = (z_quiet - thr_quiet)*1000
let kick_thr_mv = max(abs(thr_max - thr_quiet), abs(thr_min - thr_quiet))*1000
let kick_thr_end_mv = (thr_end - thr_quiet)*1000
let kick_z_mv = max(abs(z_max - z_quiet), abs(z_min - z_quiet))*1000
let delay_ns = (t_flip - t_strobe)*1e9
let t_thr_v = thr_quiet
echo "t_thr_v = $&t_thr_v"
echo "offset_mv = $&offset_mv"
echo "kick_thr_mv = $&kick_thr_mv"
echo "kick_thr_end_mv = $&kick_thr_end_mv"
echo "kick_z_mv = $&kick_z_mv"
echo "delay_ns = $&delay_ns"

* report idle current with the clock low
meas tran idle_current avg i(vsa) from=80.7u to=81.45u
let idle_na = idle_current*1e9
echo "idle_na = $&idle_na"
.endc
.end

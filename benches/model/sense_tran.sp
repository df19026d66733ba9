poltune model parameters: threshold, offset and delay of the ramp sense and comparator
.include header.spice
.include cells.spice
.param rise_a=0.2 rise_b=0.2

* supply and string
vdd vdd 0 {vdd}
vss vss 0 0
xstring vdd vss vdd t_cm t_step t_thr rstring
xw_thr t_thr vss cparasitic C=10f

* z from an ideal source, rising from t_cm by rise_a vdd over eight clocks from release at 1 us
* A second cycle, released at 13 us, rises by rise_b vdd. z returns to t_cm over the precharge
* between them.
bz z 0 v = v(t_cm) + {vdd}*(time < 9.5e-6 ? {rise_a}*min(max(time - 1e-6, 0), 8e-6)/8e-6
+ : (time < 13e-6 ? {rise_a}*max(9.9e-6 - time, 0)/0.4e-6 : {rise_b}*min(time - 13e-6, 8e-6)/8e-6))
xw_z z vss cparasitic C=10f

* controls through 1 kOhm, 1 ns edges, in the calibration's order
* release at 1 us, strobe from 9 to 9.5, precharge from 9.5 to 10, auto-zero from 10 to 13, and
* the same again from 13 us.
vrst rst_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 10u 0 10.001u {vdd} 13u {vdd} 13.001u 0)
rrst rst_src rep_rst 1k
xw_rst rep_rst vss cparasitic C=5f
vclk clk_src 0 pwl(0 0 9u 0 9.001u {vdd} 9.5u {vdd} 9.501u 0 21u 0 21.001u {vdd} 21.5u {vdd} 21.501u 0)
rclk clk_src cmp_clk 1k
xw_clk cmp_clk vss cparasitic C=5f
vpre pre_src 0 pwl(0 0 9.5u 0 9.501u {vdd} 10u {vdd} 10.001u 0)
rpre pre_src rep_pre 1k
xw_pre rep_pre vss cparasitic C=5f

* ramp sense and comparator as in poltune_ana, q into a logic input
xsense vdd vss z t_thr rep_rst rep_pre inp inn ramp_sense
xcmp vdd vss inp inn cmp_clk cmp_q strongarm
xw_q cmp_q vss cparasitic C=5f

.control
save vdd z inp inn cmp_q cmp_clk t_cm
setplot new
set results = $curplot
let low = 0.15
let high = 0.3

* bisect the rise at which q is set at the strobe, from a bracket that must hold
* Each trial is one cycle from the auto-zero point, and q is read 50 ns before the clock falls.
let trial = 0
while trial lt 18
  if trial = 0
    let rise = low
  end
  if trial = 1
    let rise = high
  end
  if trial gt 1
    let rise = (low + high)/2
  end
  alterparam rise_a = $&rise
  reset
  tran 5n 9.6u 0 20n
  set point = $curplot
  meas tran q_strobe find v(cmp_q) at=9.45u
  meas tran z_release find v(z) at=0.995u
  meas tran z_strobe find v(z) at=8.995u
  meas tran inp_strobe find v(inp) at=8.995u
  meas tran inn_strobe find v(inn) at=8.995u
  let supply = v(vdd)[0]
  setplot $results
  let vd = {$point}.supply
  let set_q = {$point}.q_strobe gt vd/2
  if trial = 0
    if set_q = 1
      echo "Error: sense_tran: q was set at the bracket's low end, a rise of $&rise vdd"
    end
  end
  if trial = 1
    if set_q = 0
      echo "Error: sense_tran: q was not set at the bracket's high end, a rise of $&rise vdd"
    end
  end
  if set_q = 1
    let high = rise
    let high_rise = {$point}.z_strobe - {$point}.z_release
    let high_input = {$point}.inp_strobe - {$point}.inn_strobe
  else
    let low = rise
    let low_rise = {$point}.z_strobe - {$point}.z_release
    let low_input = {$point}.inp_strobe - {$point}.inn_strobe
  end
  destroy $point
  let trial = trial + 1
end
print low high low_rise high_rise low_input high_input vd
let half_vdd = vd/2
set half = "$&half_vdd"

* time the decision 1% of vdd above the threshold, after a cycle that keeps q low
let rise_low = low - 0.02
let rise_over = high + 0.01
alterparam rise_a = $&rise_low
alterparam rise_b = $&rise_over
reset
tran 5n 21.6u 0 20n
meas tran q_first find v(cmp_q) at=9.45u
meas tran t_clock when v(cmp_clk)=$half rise=2
meas tran t_q when v(cmp_q)=$half rise=1 from=13u
let delay = t_q - t_clock
print q_first delay
quit
.endc
.end

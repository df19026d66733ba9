poltune model parameters: replica stage in its release state
.include header.spice
.include cells.spice
.include core_replica.spice

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 0.5u

* fit code from the runner, replica on and in auto-zero until the control releases it
vcode5 code5 0 {code5*vdd}
vcode4 code4 0 {code4*vdd}
vcode3 code3 0 {code3*vdd}
vcode2 code2 0 {code2*vdd}
vcode1 code1 0 {code1*vdd}
vcode0 code0 0 {code0*vdd}
vrep_on rep_on 0 {vdd}
vrep_rst rep_rst 0 {vdd}
vrep_pre rep_pre 0 0
vcmp_clk cmp_clk 0 0

* analog block as in poltune_ana, with the replica's p and n on ports
xdac vdd vss ibias code0 code1 code2 code3 code4 code5 rep_on tf1 ts1 tf2 ts2 tf3 ts3 tfr gmdac
xcore vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 t_cm t_step rep_rst rep_pre z tfr
+ p n core_replica
xstring vdd vss rep_on t_cm t_step t_thr rstring
xsense vdd vss z t_thr rep_rst rep_pre inp inn ramp_sense
xcmp vdd vss inp inn cmp_clk cmp_q strongarm
xvcm vdd vss vcm vcmgen
xw_z z vss cparasitic C=10f
xw_thr t_thr vss cparasitic C=10f
xw_clk cmp_clk vss cparasitic C=5f

* filter idle: inputs at vcm through the source impedance, out loaded
rin1 in1 vcm 10k
rin2 in2 vcm 10k
rin3 in3 vcm 10k
rin4 in4 vcm 10k
xload out vss cparasitic C=0.2p

* hold z and n at their auto-zero levels once released
* Both holds are open (1e15 Ohm) for the auto-zero point. Then z is held by a source, and n
* through 1e9 H, so that n keeps its stored level at DC but floats in AC as on the hold
* capacitor. inp and inn stay at ref the same way. These are ideal fixture elements.
rz_hold z z_hold 1e15
vz_hold z_hold 0 dc 0 ac 0
rn_hold n n_coil 1e15
ln_hold n_coil n_hold 1e9
vn_hold n_hold 0 dc 0
linp inp t_thr 1e9
linn inn t_thr 1e9

* drive p in AC through 1 F, which leaves its DC level to the input switch
vp_drive p_drive 0 dc 0 ac 0
cp_drive p p_drive 1

.control
save all

* find the auto-zero point and report the taps
op
let z_stored = v(z)
let n_stored = v(n)
let t_cm = v(t_cm)
let t_step = v(t_step)
let t_thr = v(t_thr)
let supply = v(vdd)
set stored_plot = $curplot
print z_stored n_stored t_cm t_step t_thr

* release, with z and n held at their auto-zero levels
alter vrep_rst dc = 0
alter vz_hold dc = z_stored
alter rz_hold = 1
alter vn_hold dc = n_stored
alter rn_hold = 1

* drive p, then z, and write the probes at 1, 10 and 100 kHz
set wr_singlescale
set wr_vecnames
alter @vp_drive[acmag] = 1
ac dec 1 1k 100k
let i_z = i(vz_hold)
let v_p = v(p)
let v_z = v(z)
wrdata replica_p.txt i_z v_p v_z
alter @vp_drive[acmag] = 0
alter @vz_hold[acmag] = 1
ac dec 1 1k 100k
let i_z = i(vz_hold)
let v_p = v(p)
let v_z = v(z)
wrdata replica_z.txt i_z v_p v_z
alter @vz_hold[acmag] = 0

* force z 50 mV either side of its stored level, precharge off and on
setplot new
set results = $curplot
let forced_idle = vector(2)
let forced_precharge = vector(2)
let i_idle = vector(2)
let i_precharge = vector(2)
let side = vector(2)
let pre = 0
while pre lt 2
  alter vrep_pre dc = {$stored_plot}.supply*pre
  let k = 0
  while k lt 2
    let level = {$stored_plot}.z_stored + 0.1*k - 0.05
    alter vz_hold dc = level
    op
    set point = $curplot
    setplot $results
    let side[k] = k
    if pre = 0
      let forced_idle[k] = {$point}.v(z)
      let i_idle[k] = {$point}.i(vz_hold)
    else
      let forced_precharge[k] = {$point}.v(z)
      let i_precharge[k] = {$point}.i(vz_hold)
    end
    destroy $point
    let k = k + 1
  end
  let pre = pre + 1
end
setscale side
wrdata replica_precharge.txt forced_idle i_idle forced_precharge i_precharge
quit
.endc
.end

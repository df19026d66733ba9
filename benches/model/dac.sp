poltune model parameters: unit tail currents at every code
.include header.spice
.include cells.spice

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 0.5u

* codes first_code to last_code from the loop below, the first of them from the runner, which
* also sets rep_on (line 0 for the filter, 1 for the replica)
.csparam first_code={first_code}
.csparam last_code={last_code}
vcode5 code5 0 {code5*vdd}
vcode4 code4 0 {code4*vdd}
vcode3 code3 0 {code3*vdd}
vcode2 code2 0 {code2*vdd}
vcode1 code1 0 {code1*vdd}
vcode0 code0 0 {code0*vdd}
vrep_on rep_on 0 {line*vdd}
vrep_rst rep_rst 0 {vdd}
vrep_pre rep_pre 0 0
vcmp_clk cmp_clk 0 0

* analog block as in poltune_ana, with ammeters in the tails tf1 and tfr
xdac vdd vss ibias code0 code1 code2 code3 code4 code5 rep_on tf1_dac ts1 tf2 ts2 tf3 ts3 tfr_dac gmdac
vtf1 tf1 tf1_dac 0
vtfr tfr tfr_dac 0
xcore vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 t_cm t_step rep_rst rep_pre z tfr core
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

.control
save vdd vtf1#branch vtfr#branch
op
let supply = v(vdd)
print supply
setplot new
set results = $curplot
let vd = op1.supply
let count = last_code - first_code + 1
let codes = vector(count)
let filter = vector(count)
let replica = vector(count)

* step through the codes, each from the runner's nodesets
* With rep_on high the filter gates float on their own capacitance, so the runner reads only
* tfr then.
let c = first_code
while c le last_code
  let b0 = vd*(c - 2*floor(c/2))
  let b1 = vd*(floor(c/2) - 2*floor(c/4))
  let b2 = vd*(floor(c/4) - 2*floor(c/8))
  let b3 = vd*(floor(c/8) - 2*floor(c/16))
  let b4 = vd*(floor(c/16) - 2*floor(c/32))
  let b5 = vd*(floor(c/32) - 2*floor(c/64))
  alter vcode0 dc = b0
  alter vcode1 dc = b1
  alter vcode2 dc = b2
  alter vcode3 dc = b3
  alter vcode4 dc = b4
  alter vcode5 dc = b5
  op
  set point = $curplot
  setplot $results
  let k = c - first_code
  let codes[k] = c
  let filter[k] = {$point}.vtf1#branch/5
  let replica[k] = {$point}.vtfr#branch/5
  destroy $point
  let c = c + 1
end

* write both tails against the code
setscale codes
set wr_singlescale
set wr_vecnames
wrdata dac_tails.txt filter replica
quit
.endc
.end

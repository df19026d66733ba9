poltune model parameters: transconductances and node admittances of the filter
.include header.spice
.include cells.spice
.include core_probe.spice

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 0.5u

* fit code from the runner, calibration blocks off as after done
vcode5 code5 0 {code5*vdd}
vcode4 code4 0 {code4*vdd}
vcode3 code3 0 {code3*vdd}
vcode2 code2 0 {code2*vdd}
vcode1 code1 0 {code1*vdd}
vcode0 code0 0 {code0*vdd}
vrep_on rep_on 0 0
vrep_rst rep_rst 0 {vdd}
vrep_pre rep_pre 0 0
vcmp_clk cmp_clk 0 0

* analog block as in poltune_ana, with the core's probe copy
xdac vdd vss ibias code0 code1 code2 code3 code4 code5 rep_on tf1 ts1 tf2 ts2 tf3 ts3 tfr gmdac
xcore vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 t_cm t_step rep_rst rep_pre z tfr
+ v1 v1_lead v2 v2_lead out_sense core_probe
xstring vdd vss rep_on t_cm t_step t_thr rstring
xsense vdd vss z t_thr rep_rst rep_pre inp inn ramp_sense
xcmp vdd vss inp inn cmp_clk cmp_q strongarm
xvcm vdd vss vcm vcmgen
xw_z z vss cparasitic C=10f
xw_thr t_thr vss cparasitic C=10f
xw_clk cmp_clk vss cparasitic C=5f

* filter inputs at vcm through the source impedance, in3 with a source of its own; out loaded
vin3 source3 vcm dc 0 ac 0
rin3 in3 source3 10k
rin1 in1 vcm 10k
rin2 in2 vcm 10k
rin4 in4 vcm 10k
xload out vss cparasitic C=0.2p

* lead probes and the break at VDTA3's n input
vlead1 v1 v1_lead 0
vlead2 v2 v2_lead 0
vsense out out_sense dc 0 ac 0

* hold v1, v2 and out in AC
* Each node sees 1 F to a source, which forces its AC level and leaves its DC level to the
* filter's own loop. The holds are ideal fixture elements, not part of the product.
vhold1 hold1 0 dc 0 ac 0
chold1 v1 hold1 1
vhold2 hold2 0 dc 0 ac 0
chold2 v2 hold2 1
vhold_out hold_out 0 dc 0 ac 0
chold_out out hold_out 1

.control
save all

* drive one port at a time and write every probe at 1, 10 and 100 kHz
* Excitations: out_sense alone, in3, v1, v2, and out with out_sense following it.
set wr_singlescale
set wr_vecnames
set suffix = .txt
let port = 0
while port lt 5
  alter @vsense[acmag] = 0
  alter @vin3[acmag] = 0
  alter @vhold1[acmag] = 0
  alter @vhold2[acmag] = 0
  alter @vhold_out[acmag] = 0
  if port = 0
    alter @vsense[acmag] = 1
  end
  if port = 1
    alter @vin3[acmag] = 1
  end
  if port = 2
    alter @vhold1[acmag] = 1
  end
  if port = 3
    alter @vhold2[acmag] = 1
  end
  if port = 4
    alter @vhold_out[acmag] = 1
  end
  ac dec 1 1k 100k
  let i_hold1 = i(vhold1)
  let i_hold2 = i(vhold2)
  let i_hold_out = i(vhold_out)
  let i_lead1 = i(vlead1)
  let i_lead2 = i(vlead2)
  let i_sense = i(vsense)
  let v_v1 = v(v1)
  let v_v2 = v(v2)
  let v_out = v(out)
  let v_out_sense = v(out_sense)
  let v_in3 = v(in3)
  let v_v1c = v(xcore.xfilter_xloop_v1c)
  let v_v2c = v(xcore.xfilter_xloop_v2c)
  wrdata core_ac_port$&port$suffix i_hold1 i_hold2 i_hold_out i_lead1 i_lead2 i_sense v_v1 v_v2 v_out v_out_sense v_in3 v_v1c v_v2c
  let port = port + 1
end
quit
.endc
.end

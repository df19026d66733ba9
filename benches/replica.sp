replica ramp ratio and auto-zero residue in the drawn core
.include ../spice/core.spice

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 0.5u

* reset code 32, then code 24 from 2 us, through 10 kOhm
* The filter tails are held at rep_on's rise, so they keep the reset code's current as in calibration.
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 pwl(0 0 2u 0 2.001u {vdd})
vc4 c4 0 pwl(0 0 2u 0 2.001u {vdd})
vc5 c5 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rc0 c0 code0 10k
rc1 c1 code1 10k
rc2 c2 code2 10k
rc3 c3 code3 10k
rc4 c4 code4 10k
rc5 c5 code5 10k

* raise rep_on at 1 us, as the logic does after reset release, which starts the string and the replica tail
vrep rep_src 0 pwl(0 0 1u 0 1.001u {vdd})
rrep rep_src rep_on 10k

* analog block as in poltune_ana, with the core instantiated here so that its inner nets can be probed
xcore vdd vss in1 in2 in3 in4 out vcm tf1 ts1 tf2 ts2 tf3 ts3 t_cm t_step rep_rst rep_pre z tfr core
xdac vdd vss ibias code0 code1 code2 code3 code4 code5 rep_on tf1 ts1 tf2 ts2 tf3 ts3 tfr gmdac
xstring vdd vss rep_on t_cm t_step t_thr rstring
xsense vdd vss z t_thr rep_rst rep_pre inp inn ramp_sense
xcmp vdd vss inp inn cmp_clk cmp_q strongarm
xvcm vdd vss vcm vcmgen
xw_z z vss cparasitic C=10f
xw_thr t_thr vss cparasitic C=10f
xw_clk cmp_clk vss cparasitic C=5f
xw_q cmp_q vss cparasitic C=5f

* hold the filter idle: inputs at vcm through the source impedance, out loaded
rin1 in1 vcm 10k
rin2 in2 vcm 10k
rin3 in3 vcm 10k
rin4 in4 vcm 10k
xload out vss cparasitic C=0.2p

* controls through 1 kOhm, 1 ns edges
* Bit 0 follows a 40 us auto-zero, which also covers the start of the DAC, and is the
* reference. Bits 1 and 2 follow the 12-clock sequence, at a fixed code:
* release at 0, strobe from 8 to 8.5, precharge from 8.5 to 9, auto-zero from 9 to 12.
* cmp_clk must fall before the precharge ends, because the comparator's sampling caps rejoin z then.
vrst rst_src 0 pwl(0 {vdd} 40u {vdd} 40.001u 0 49u 0 49.001u {vdd} 52u {vdd} 52.001u 0
+ 61u 0 61.001u {vdd} 64u {vdd} 64.001u 0)
rrst rst_src rep_rst 1k
xw_rst rep_rst vss cparasitic C=5f
vpre pre_src 0 pwl(0 0 48.5u 0 48.501u {vdd} 49u {vdd} 49.001u 0
+ 60.5u 0 60.501u {vdd} 61u {vdd} 61.001u 0)
rpre pre_src rep_pre 1k
xw_pre rep_pre vss cparasitic C=5f
vclk clk_src 0 pwl(0 0 48u 0 48.001u {vdd} 48.5u {vdd} 48.501u 0
+ 60u 0 60.001u {vdd} 60.5u {vdd} 60.501u 0 72u 0 72.001u {vdd} 72.5u {vdd} 72.501u 0)
rclk clk_src cmp_clk 1k

.control
save v(z) v(xcore.xreplica.n) v(t_cm) v(t_step) v(t_thr) v(cmp_q) v(inp) v(inn) v(out) v(vcm)
tran 2n 73.5u

* sample each bit at release and strobe, 5 ns before the edge
meas tran cm0 find v(t_cm) at=39.995u
meas tran st0 find v(t_step) at=39.995u
meas tran za0 find v(z) at=39.995u
meas tran na0 find v(xcore.xreplica.n) at=39.995u
meas tran zs0 find v(z) at=47.995u
meas tran sp0 find v(inp) at=47.995u
meas tran sn0 find v(inn) at=47.995u
meas tran spa find v(inp) at=44u
meas tran spb find v(inp) at=47u
meas tran zsa find v(z) at=44u
meas tran zsb find v(z) at=47u
meas tran th0 find v(t_thr) at=47.995u
meas tran zm0 find v(z) at=40.7u
meas tran zn0 find v(z) at=40.3u
meas tran cm1 find v(t_cm) at=51.995u
meas tran st1 find v(t_step) at=51.995u
meas tran za1 find v(z) at=51.995u
meas tran na1 find v(xcore.xreplica.n) at=51.995u
meas tran zs1 find v(z) at=59.995u
meas tran sp1 find v(inp) at=59.995u
meas tran sn1 find v(inn) at=59.995u
meas tran th1 find v(t_thr) at=59.995u
meas tran cm2 find v(t_cm) at=63.995u
meas tran st2 find v(t_step) at=63.995u
meas tran za2 find v(z) at=63.995u
meas tran na2 find v(xcore.xreplica.n) at=63.995u
meas tran zs2 find v(z) at=71.995u
meas tran sp2 find v(inp) at=71.995u
meas tran sn2 find v(inn) at=71.995u
meas tran th2 find v(t_thr) at=71.995u

* check that the filter sits idle at vcm during the search
meas tran out_min min v(out) from=40u to=73u
meas tran out_max max v(out) from=40u to=73u
meas tran vcm_mid find v(vcm) at=56u

* report ramp ratio, distance to t_thr and to the trip point, stored offset and residue against bit 0
let dv_mv = (st0 - cm0)*1000
let ramp_ratio_0 = (zs0 - za0)/(st0 - cm0)
let ramp_ratio_1 = (zs1 - za1)/(st1 - cm1)
let ramp_ratio_2 = (zs2 - za2)/(st2 - cm2)
let z_minus_thr_mv_0 = (zs0 - th0)*1000
let z_minus_thr_mv_1 = (zs1 - th1)*1000
let z_minus_thr_mv_2 = (zs2 - th2)*1000
let sense_gain = (spb - spa)/(zsb - zsa)
let margin_mv_0 = (sp0 - sn0)/sense_gain*1000
let margin_mv_1 = (sp1 - sn1)/sense_gain*1000
let margin_mv_2 = (sp2 - sn2)/sense_gain*1000
let az_offset_mv_0 = (na0 - cm0)*1000
let az_offset_mv_1 = (na1 - cm1)*1000
let az_offset_mv_2 = (na2 - cm2)*1000
let residue_pct_1 = (ramp_ratio_1/ramp_ratio_0 - 1)*100
let residue_pct_2 = (ramp_ratio_2/ramp_ratio_0 - 1)*100
let residue_mv_1 = (ramp_ratio_1/ramp_ratio_0 - 1)*dv_mv
let residue_mv_2 = (ramp_ratio_2/ramp_ratio_0 - 1)*dv_mv
let linearity = (zs0 - za0)/(8*(zm0 - zn0)/0.4)
let thr_units = ramp_ratio_0*8
let out_swing_mv = (out_max - out_min)*1000
let out_from_vcm_mv = ((out_max + out_min)/2 - vcm_mid)*1000
echo "dv_mv = $&dv_mv"
echo "ramp_ratio_0 = $&ramp_ratio_0"
echo "ramp_ratio_1 = $&ramp_ratio_1"
echo "ramp_ratio_2 = $&ramp_ratio_2"
echo "z_minus_thr_mv_0 = $&z_minus_thr_mv_0"
echo "z_minus_thr_mv_1 = $&z_minus_thr_mv_1"
echo "z_minus_thr_mv_2 = $&z_minus_thr_mv_2"
echo "sense_gain = $&sense_gain"
echo "margin_mv_0 = $&margin_mv_0"
echo "margin_mv_1 = $&margin_mv_1"
echo "margin_mv_2 = $&margin_mv_2"
echo "az_offset_mv_0 = $&az_offset_mv_0"
echo "az_offset_mv_1 = $&az_offset_mv_1"
echo "az_offset_mv_2 = $&az_offset_mv_2"
echo "residue_pct_1 = $&residue_pct_1"
echo "residue_pct_2 = $&residue_pct_2"
echo "residue_mv_1 = $&residue_mv_1"
echo "residue_mv_2 = $&residue_mv_2"
echo "linearity = $&linearity"
echo "thr_units = $&thr_units"
echo "out_swing_mv = $&out_swing_mv"
echo "out_from_vcm_mv = $&out_from_vcm_mv"
.endc
.end

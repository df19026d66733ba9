poltune model parameters: capacitance on the comparator inputs
.include header.spice
.include cells.spice

* supply and string
vdd vdd 0 {vdd}
vss vss 0 0
xstring vdd vss vdd t_cm t_step t_thr rstring
xw_thr t_thr vss cparasitic C=10f

* released, precharge off, comparator in reset
vrep_rst rep_rst 0 0
vrep_pre rep_pre 0 0
vcmp_clk cmp_clk 0 0

* z at t_cm through 1e9 H and held in AC by 1 F, ideal fixture elements
lz z t_cm 1e9
cz z 0 1
xw_z z vss cparasitic C=10f
xw_clk cmp_clk vss cparasitic C=5f

* ramp sense and comparator as in poltune_ana
xsense vdd vss z t_thr rep_rst rep_pre inp inn ramp_sense
xcmp vdd vss inp inn cmp_clk cmp_q strongarm

* inp and inn at ref through 1e9 H, each driven in AC through 1 F
* The coils keep the auto-zero level at DC and leave both inputs floating in AC, as after
* release. These are ideal fixture elements.
linp inp t_thr 1e9
linn inn t_thr 1e9
vinp_drive inp_drive 0 dc 0 ac 0
cinp_drive inp inp_drive 1
vinn_drive inn_drive 0 dc 0 ac 0
cinn_drive inn inn_drive 1

.control
save all
set wr_singlescale
set wr_vecnames

* drive inp, then inn
alter @vinp_drive[acmag] = 1
ac dec 1 1k 100k
let i_drive = i(vinp_drive)
let v_drive = v(inp)
wrdata sense_inp.txt i_drive v_drive
alter @vinp_drive[acmag] = 0
alter @vinn_drive[acmag] = 1
ac dec 1 1k 100k
let i_drive = i(vinn_drive)
let v_drive = v(inn)
wrdata sense_inn.txt i_drive v_drive
quit
.endc
.end

poltune model parameters: capacitors of the replica and the ramp sense, each alone
.include header.spice
.include cells.spice

* supply, read back as the corner's
vdd vdd 0 {vdd}
rdd vdd 0 1meg

* each capacitor on a source of its own, sized by the runner from the extracted netlists
vc_rep top_rep 0 dc 0 ac 1
xc_rep top_rep 0 cap_cmim w={c_rep_w} l={c_rep_l} m=1
vcs top_cs 0 dc 0 ac 1
xcs top_cs 0 cap_cmim w={cs_w} l={cs_l} m=1
vct top_ct 0 dc 0 ac 1
xct top_ct 0 cap_cmim w={ct_w} l={ct_l} m=1
vcs_twin top_cs_twin 0 dc 0 ac 1
xcs_twin top_cs_twin 0 cap_cmim w={cs_twin_w} l={cs_twin_l} m=1
vct_twin top_ct_twin 0 dc 0 ac 1
xct_twin top_ct_twin 0 cap_cmim w={ct_twin_w} l={ct_twin_l} m=1

.control
op
let supply = v(vdd)
print supply
ac dec 1 1k 100k
let i_c_rep = i(vc_rep)
let i_cs = i(vcs)
let i_ct = i(vct)
let i_cs_twin = i(vcs_twin)
let i_ct_twin = i(vct_twin)
set wr_singlescale
set wr_vecnames
wrdata caps.txt i_c_rep i_cs i_ct i_cs_twin i_ct_twin
quit
.endc
.end

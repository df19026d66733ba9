* ramp sense

.subckt ramp_sense vdd vss z ref rep_rst rep_pre inp inn

* couple z onto inp
* inp rests at ref during auto-zero and floats from release, so it carries the rise of z from its
* own start level and the replica's stored offset stays out of the comparison.
* Cs, 0.5 pF: loads z during auto-zero about as much as the comparator's own input did
xcs z inp cap_cmim w=18.2u l=18.2u m=1
* twin of Ct, so that both inputs carry the same capacitance
xct_ramp inp vss cap_cmim w=8.29u l=8.29u m=1

* step the threshold charge onto inn
* step rises from vss to vdd just after release and puts Ct vdd on the floating inn, so the
* comparator flips once z has risen by vdd Ct/Cs. The load of the comparator's own input is
* alike on both sides and drops out of that ratio.
* twin of Cs, so that both inputs carry the same capacitance
* inn is its bottom plate, as inp is Cs's, so both inputs carry the same Metal5 plate to the
* substrate; the top plate is on vss.
xcs_ref vss inn cap_cmim w=18.2u l=18.2u m=1
* Ct, 104.4 fF: sets the threshold at 0.209 vdd, centred by the cal bench on the 12 mismatch
* samples at tt with the core and this cell drawn; 0.12% mismatch sigma against Cs's 0.055%
xct inn step cap_cmim w=8.29u l=8.29u m=1

* hold both inputs at ref during auto-zero
* the replica's own tgate: both sit at ref on equal capacitance and open on one edge, so their
* charge is common mode
xreset_p vdd vss inp ref rep_rst tgate
xreset_n vdd vss inn ref rep_rst tgate

* drive step from release to the precharge
* step falls while inn still floats, so no threshold charge reaches ref at the next auto-zero.
* 0.3u/2u gates: delay and slow step by tens of ns, so it moves only after the reset switches
* have opened
xmpa_run run_b rep_rst vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1
xmpb_run run rep_pre run_b vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1
xmna_run run rep_rst vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1
xmnb_run run rep_pre vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1
xmn_delay delay run vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1
xmp_delay delay run vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1
xmn_step step delay vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1
xmp_step step delay vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1

.ends ramp_sense

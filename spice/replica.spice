* replica

.subckt replica vdd vss t_cm t_step rep_rst rep_pre z tfr

* integrator stage, S stage off
* ts at vdd keeps the S pair and its mirror dry, so the idle x output is left open.
xstage vdd vss p n z x_off t_cm tfr vdd z t_cm vdta

* Crep, one filter capacitor unit
xcrep z vss cap_cmim w=36.5u l=36.5u m=1

* auto-zero switch, hold and dummy
xzn vdd vss z n rep_rst tgate
xhold n vss cap_cmim w=25.8u l=25.8u m=1
xdummy vdd vss n n rep_run tgate

* input select
xpcm vdd vss t_cm p rep_rst tgate
xpstep vdd vss t_step p rep_run tgate

* control inverters
xmn_run rep_run rep_rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp_run rep_run rep_rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xmn_pre pre_b rep_pre vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp_pre pre_b rep_pre vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* precharge divider
* Two 25 kOhm bars take z back to vdd/2 in half a clock, so auto-zero starts within a few mV
* instead of slewing 0.2 V on 0.3 uA. The switches sit at the rails, where their on resistance is
* small against the bars. The divider draws about 24 uA, only while rep_pre is high.
xsw_hi pre_hi pre_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xr_hi pre_hi z vss rppd w=0.5u l=48u m=1 b=0
xr_lo z pre_lo vss rppd w=0.5u l=48u m=1 b=0
xsw_lo pre_lo rep_pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends replica

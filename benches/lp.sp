poltune lowpass response at fixed codes
.include ../spice/poltune_ana.spice

* code bits, reset code 32 first
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

* feed supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 0.5u

* hold the code with the replica and comparator idle
vcode0 code0 0 {b0*vdd}
vcode1 code1 0 {b1*vdd}
vcode2 code2 0 {b2*vdd}
vcode3 code3 0 {b3*vdd}
vcode4 code4 0 {b4*vdd}
vcode5 code5 0 {b5*vdd}
vrep_on rep_on 0 0
vrep_rst rep_rst 0 {vdd}
vrep_pre rep_pre 0 0
vcmp_clk cmp_clk 0 0

* drive in1 through the source impedance, the other inputs at vcm
vsrc src vcm dc 0 ac 1
rin1 in1 src 10k
rin2 in2 vcm 10k
rin3 in3 vcm 10k
rin4 in4 vcm 10k
xload out vss cparasitic C=0.2p

xana vdd vss in1 in2 in3 in4 out vcm ibias code0 code1 code2 code3 code4 code5 rep_on rep_rst rep_pre cmp_clk cmp_q poltune_ana

.save v(out) v(src)

.control
* run the reset code 32
echo "lp: code 32"
ac dec 200 100 1meg
set wr_singlescale
set wr_vecnames
let h = v(out)/v(src)
wrdata lp_code32.txt h
let low = abs(h[0])
echo "lp: code 32 gain at 100 Hz $&low"

* run code 11, where calibration lands at ff_cold
echo "lp: code 11"
alterparam b5=0
alterparam b3=1
alterparam b1=1
alterparam b0=1
reset
ac dec 200 100 1meg
set wr_singlescale
set wr_vecnames
let h = v(out)/v(src)
wrdata lp_code11.txt h
let low = abs(h[0])
echo "lp: code 11 gain at 100 Hz $&low"

* run code 55, where calibration lands at ss_hot
echo "lp: code 55"
alterparam b5=1
alterparam b4=1
alterparam b3=0
alterparam b2=1
reset
ac dec 200 100 1meg
set wr_singlescale
set wr_vecnames
let h = v(out)/v(src)
wrdata lp_code55.txt h
let low = abs(h[0])
echo "lp: code 55 gain at 100 Hz $&low"
.endc
.end

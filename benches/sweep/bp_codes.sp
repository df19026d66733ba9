poltune bandpass response at every DAC code
.include ../../spice/poltune_ana.spice

* code bits, set by the loop below
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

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

* drive in3 through the source impedance, the other inputs at vcm
vsrc src vcm dc 0 ac 1
rin3 in3 src 10k
rin1 in1 vcm 10k
rin2 in2 vcm 10k
rin4 in4 vcm 10k
xload out vss cparasitic C=0.2p

xana vdd vss in1 in2 in3 in4 out vcm ibias code0 code1 code2 code3 code4 code5 rep_on rep_rst rep_pre cmp_clk cmp_q poltune_ana

.save v(out) v(src)

.control
set wr_singlescale
set wr_vecnames

* run codes 0 to 63, one AC response each
let code = 0
repeat 64
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16) - 2 * floor(code / 32)
  let bit5 = floor(code / 32)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  reset
  echo "bp_codes: code $&code"
  ac dec 200 10k 1meg
  let h = v(out)/v(src)
  set file = "bp_code$&code"
  wrdata {$file}.txt h
  destroy
  let code = code + 1
end
.endc
.end

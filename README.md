# poltune

poltune is a self-calibrating gm-C bandpass for the pilot-tone monitor of an optical-link receiver. It is a 100 kHz channel with a Q of 5 that trims its own centre frequency at power-up and draws at most 8 uA. It is drop-in IP on IHP SG13G2, built from sg13_lv MOS, cap_cmim and rppd, for a 1.08 to 1.32 V supply and 0 to 70 C.

The filter is the four-input, single-output voltage-mode biquad made of three voltage differencing transconductance amplifiers (VDTAs) and two grounded 8 pF MIM capacitors, with gmF2 equal to gmS3, so f0 scales with the common gm and Q is set by a tail-current ratio alone. A 6-bit current DAC scales every tail together. At reset release a replica integrator (the same VDTA with a quarter of the capacitance) auto-zeroes, integrates a small step from an rppd string for eight periods of the 1 MHz clock, and a StrongARM comparator judges the ramp's rise from its own start level against a fixed fraction of the supply, set by a MIM ratio (the ramp sense). A successive-approximation search in SystemVerilog sets the DAC code, then powers the replica, string and comparator down. Because the target is a resistor ratio against a capacitor ratio and the time is eight clock periods, the search locks gm/C to the clock. Q and the bandpass gain are never trimmed.

```
          in1 in2 in3 in4
           |   |   |   |
        +--v---v---v---v------------------+
        | filter: VDTA1..3, C1, C2        |--> out
        +--------------^------------------+
                       | tails x6 (held off the line during the search)
 ibias --> gmdac (6-bit, N0 + code) ---+
                       | tail x1       | code[5:0]
        +--------------v---------+   +-+------------+
 rstring| replica: VDTA, Crep,   |   | poltune_cal  |<-- clk, rst_n
 taps ->| auto-zero switches     |   | (SAR, SV)    |--> done, fail
        +--------+---------------+   +--^-------+---+
               z |                      | cmp_q | rep_on, rep_rst, rep_pre, cmp_clk
        +--------v---------------+      |       |
 t_thr->| ramp sense: Cs, Ct,    |      |       |
        | reset switches, step   |      |       |
        +--------+---------------+      |       |
        inp, inn |                      |       |
                 +-v--------------------+--+    |
                 | strongarm + latch       |<---+
                 +-------------------------+
 vcmgen --> vcm (pin, S-stage reference, 10 pF)
```

## Results

The core (filter and replica) and the ramp sense are drawn, and every bench that holds them runs their extracted netlists, capacitance only; the other blocks are schematics. Each figure comes from `signoff sim signoff/poltune.toml BENCH --corner CORNER` of the bench named, run on 25 December 2026 (lp, model, f0line and powerup_code on 26 December) on the circuit of this commit, and supply_current from CI's `signoff run` of that commit, which repeats them all. Open rows are listed, with their reasons, in signoff/pending.

| Row | Limit | Value | Where | Corners | Bench |
|---|---|---|---|---|---|
| f0_calibrated | 95 to 105 kHz | 99.32 (ss_cold, code 33), 99.78 (ss_hot, 53), 99.42 (tt, 27), 100.65 (ff_cold, 11), 102.36 kHz (ff_hot, 27) | extracted core and ramp sense | all five | cal |
| f0_calibrated_mismatch | 95 to 105 kHz, 12 samples | 95.84 to 101.56 kHz, sigma 1.52 kHz, 12 of 12 inside; Q 4.76 to 5.05 and 0.40 to 1.07 dB at the landed codes | extracted core and ramp sense | tt | cal, 12 samples |
| q_untrimmed | 4 to 6 | 4.35 to 5.19 at codes 11, 32 and 55 | extracted core and ramp sense | all five | bp |
| bp_gain | -2 to 2 dB | -0.26 to 1.14 dB at codes 11, 32 and 55 | extracted core and ramp sense | all five | bp |
| cal_cycles | at most 80 | 78 | extracted core and ramp sense, logic co-simulated | all five | cal |
| supply_current | at most 8 uA | 3.870 uA: analog 3.756 uA from 66 us after done at code 27, logic 0.114 uA from 3 us after done | extracted core and ramp sense, logic as kit cells on transistors in a run of its own | tt | idd |
| output_noise | at most 300 uV | 193.9 (ss_cold) to 226.9 uV (ff_hot) | extracted core and ramp sense | all five | noise |
| function_typical | 95 to 105 kHz | 99.42 kHz, code 27 | extracted core and ramp sense | tt | cal |
| function_corners | at least 4 codes inside the range | 10 (ss_hot, code 53) to 30 (ss_cold) | extracted core and ramp sense | all five | cal |
| stability | at least 60 degrees | out loop 68.9 (ff_cold) to 72.3; replica auto-zero loop 84.6 to 87.2, read at the hold node | extracted core and ramp sense, with both loops opened in a copy of the core's netlist | all five | stab |
| model_agreement | model f0 within 2% of the transistors' at the same code | 0.17%: model 99.59 kHz, transistors 99.42 kHz at code 27, where the model lands | real-number model with parameters from the extracted core and ramp sense, against the transistors' own AC | tt | model |
| logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | see the specification | not built yet: **open** | | | |
| thd_stretch (stretch) | at most 1% | 0.04% | extracted core and ramp sense | tt | thd |
| f0_calibrated_2pct_stretch (stretch) | 98 to 102 kHz | met at tt, ss_cold, ss_hot and ff_cold, missed at ff_hot (102.36 kHz) | extracted core and ramp sense | all five | cal |
| lp_dc_gain (the project's own) | lowpass DC gain from in1 within 0.5 dB of unity | -0.0046 (ss_cold, code 55) to 0.0527 dB (ff_hot, code 11) at codes 11, 32 and 55 | extracted core and ramp sense | all five | lp |
| f0_step_min, f0_step_max (the project's own) | each step of the model's f0 from one code to the next within 0.5 to 1.5 of its mean step | smallest step 0.935 (ff_hot) to 0.994 LSB, largest 1.005 to 1.010 LSB; one LSB is 1.34 kHz at tt | model over codes 0 to 63, from the DAC at every code and the filter at code 32 on transistors | all five | f0line |
| filter_after_done (the project's own) | tone within 5% of its AC amplitude after done | 0.26 (ss_hot) to 1.15% (ff_hot) | extracted core and ramp sense | all five | cal |
| powerup_code (the project's own) | after a 2 us supply ramp and a reset release 100 us later, the same code as the deck that starts settled | code 33 against 33 | extracted core and ramp sense, logic co-simulated | ss_cold | cal |
| core_q (signoff/core.toml) | 4 to 6 | 4.65 (ff_hot) to 5.36 (ff_cold), tails fed at 72 nA a unit | extracted core | all five | core_q |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in1, in2, in3, in4 | input | high-impedance filter inputs; bandpass from in3, lowpass from in1, the others at vcm |
| out | output | filter output, for a load of at most 0.2 pF |
| vcm | output | mid-supply reference with 10 pF on chip; it must carry no DC current |
| ibias | input | 0.5 uA into the pin |
| clk | input | 1 MHz calibration clock |
| rst_n | input | low to reset; calibration starts on its release and repeats on each release |
| done | output | high once the code is set; the logic then gates its own clock |
| fail | output | high with done when the search ended at code 0 or 63 |
| code0 to code5 | output | the landed DAC code (32 during reset) |

Hold rst_n low while the supply ramps, and release it no sooner than 100 us after vdd and ibias are both valid, with clk running. The same wait applies each time the supply returns after a power-down. A release sooner than that makes the search land far high, because the DAC's gate and cascode lines, fed by ibias/20 and about ibias/40, are still settling, so the tails are below their final current when the first bits are decided. The cal bench checks the wait at ss_cold, where those lines settle slowest. After a 2 us supply ramp and a release 100 us later, its search lands on the same code as in a circuit that starts settled (powerup_code row). The same case, run once outside CI at the other four corners, also landed on their settled codes. Without a clock the filter stays at the reset code.

The landed code sets f0 only at the temperature and supply of its calibration. With ibias held constant, f0 at a held code falls as the temperature rises, because the pairs' gm goes as their tail current over n UT, and it also moves with the supply. Release rst_n again after either has moved. In the bandpass sweep over every code (`make sweep-codes`, extracted core), code 33, where ss_cold lands, gives 81.8 kHz at ss_hot, and code 27, where ff_hot lands, gives 125.7 kHz at ff_cold.

The output at out is not valid from reset release until about 66 us after done. During the search the filter tails are held off the DAC's gate line on their own gate capacitance, and they droop by up to 23% at ff_hot (gmdac bench). They rejoin the line at done, and the filter then settles within about four of its time constants, the time that the filter_after_done row allows.

## Use

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with its Icarus bridge (d_cosim, ivlng), Icarus Verilog, xschem, Yosys with read_slang, tclsh 8.6, Magic 8.3, Python with KLayout's module (taken from $PYTHON_EXE, else python3), and the sign-off command `signoff`. `signoff` is the project's sign-off: the last line of `signoff run` is its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make cal CORNER=tt` | takes the whole circuit from reset release to done with the logic acting, prints the landed code, the clock cycles and fail, then f0, Q and gain at that code, and at ss_cold it also calibrates once after a supply ramp |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in signoff/ with the wall and CPU minutes of each bench run, then prints the open items, ending with a line 'N passed, N failed' |
| `make sim BENCH=bp CORNER=ss_cold` | runs one bench at one corner; VDD and TEMP move the supply and temperature, and SAMPLES=12 adds the mismatch samples of the rows that have them |
| `make rules GDS=build/core/core.gds CELL=core` | measures the latch-up tie distance and the wide-metal spaces of one cell of a GDS (see Kit rule check) |
| `make model CORNER=tt` | runs the model bench: measures the blocks at the corner on transistors, runs the real-number model over every code, calibrates it with the logic, records a 5 mV tone at f0, and runs the transistors' AC at the code where the model lands; prints the row table and the model's f0, Q and gain against code |
| `make sweep-codes` | runs the bandpass at every DAC code on transistors at the five corners, beside the model's line, and writes doc/sweep_codes.md (about 10 minutes) |
| `make sweep-tone CORNER=tt` | records the model's tone at f0 from 1 to 20 mV peak and writes doc/sweep_tone.md (about 5 minutes) |
| `make core` | draws the core and the ramp sense with Magic into build/core/core.gds and build/ramp_sense/ramp_sense.gds, measures their kit rules (see Kit rule check), then runs signoff/core.toml: DRC, LVS and extraction of both, the core's Q bench on the extracted netlist and the layout fault |

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, wcs passives), ff_hot (1.32 V, 70 C, bcs passives), ss_hot (1.08 V, 70 C, wcs) and ff_cold (1.32 V, 0 C, bcs). The last two are the extremes of gm/C that the calibration must span.

make logic and make datasheet are not built yet and say so.

## Model

model/poltune_model.sv is a real-number model of the whole IP in SystemVerilog, and the same rtl/poltune_cal.sv calibrates it. Each VDTA stage is a transconductance set by its tail current from the DAC, behind one mirror pole, and its pair current saturates at the tail as I tanh(gm v / I). C1 and C2 sit behind their rppd leads, and the nodes follow the equations of the biquad ("High-Input-Impedance Four-Input Single-Output Voltage-Mode Biquadratic Filter with Only VDTAs and Grounded Capacitors", equations 2 and 3) as poltune wires them, with VDTA3 sensing vcm against out:

    Y1 v1 = GF1 (in1 - out)
    Y2 v2 = GF2 (in3 - in2) + GS1 v1 - GS3 out
    Yo out = GF3 (in4 - out) + GS2 v2

The replica is the same stage on Crep and the capacitance on z that is not MIM. It auto-zeroes onto its hold node, which keeps the stored level plus the switch's charge step, and its ramp bends as the transistors' ramp does. The ramp sense passes the rise of z to inp by Cs/(Cs + Ct' + Cin) and puts vdd Ct/(Cs' + Ct + Cin) on inn while the step is high, and the comparator decides at the rise of cmp_clk with its offset and delay. The model runs at a fixed step of 2 ns, its inputs carry the thermal noise of the benches' 10 kOhm sources from a fixed seed, and it holds no element that the transistors lack.

The model bench (`make model`, benches/model.tcl) takes every parameter from transistor runs at the corner, on the extracted core and ramp sense (benches/model_params.tcl and the decks in benches/model/): the unit tail currents at all 64 codes, each stage's transconductance and the node admittances by AC at codes 0, 21, 42 and 63, the replica in its release state, one ramp at code 32, and the ramp sense's capacitors, threshold, offset and delay. Between the fit codes each figure lies on a parabola in log tail current. The bench checks the transconductances at codes 11, 32 and 55 against fresh AC runs, runs the model over all codes, calibrates it, records a 5 mV tone at its f0 for 100 periods, and runs the transistors' AC at the code where the model lands. Only f0_err_pct is a row (model_agreement); every figure named model_* is the model's own. It takes about 2.3 minutes on one thread.

| Figure at tt | Model | Transistors |
|---|---|---|
| transconductance at codes 11, 32 and 55 | within 0.004% of the AC runs | |
| f0, Q and gain over codes 0 to 63 | 65.5 to 141.6 kHz, 4.61 to 5.12, 0.48 to 0.87 dB | 65.4 to 141.4 kHz, 4.58 to 5.13, 0.45 to 0.90 dB (doc/sweep_codes.md) |
| first ramp ratio at code 32 | 17.68 | 17.67 |
| landed code, clock cycles | 27, 78 | 27, 78 (cal bench) |
| f0, Q and gain at the landed code | 99.59 kHz, 4.89, 0.72 dB | 99.42 kHz, 4.88, 0.71 dB |
| f0_err_pct | 0.17% | |
| THD of a 5 mV peak tone at f0 | 0.041% | 0.04% at 100 kHz (thd bench) |
| tone against the model's AC response | -0.31% | |

These figures come from the model bench at tt in the `make sweep-codes` run on commit 968e042 (doc/sweep_codes.md), and CI's clean-clone run of e7cfa93 gave the same f0_err_pct of 0.1721%. In that run the model lands on codes 27, 32, 25, 52 and 10 at tt, ss_cold, ff_hot, ss_hot and ff_cold, against the cal bench's 27, 33, 27, 53 and 11 on transistors, and f0_err_pct is 0.15 to 0.30% at the five corners (the row holds it at tt only). The model's first ramp ratio is within 0.2% of the transistors' at four corners and 1.3% above it at ff_hot. The long records are in doc/sweep_codes.md (the bandpass at every code at the five corners beside the model's line) and doc/sweep_tone.md (the model's THD against amplitude).

The f0line bench measures the DAC at every code and the filter at code 32 on transistors, and runs the model's f0 against code. Its rows hold each step within 0.5 to 1.5 of the mean step, so a DAC bit one unit short (tests/faults/dac_msb_short.patch) fails f0_step_min at every corner.

## Kit rule check

scripts/kit_rules.py measures two of the kit's rules on the flattened cell, on its own and without the kit's DRC deck. It prints each figure as `name = value` in um, then a last line `kit_rules: PASS`, `kit_rules: FAIL` with the rules broken, or `kit_rules: ERROR` with the reason. It exits with 0, 1 or 2 in the same order, and a missing or unreadable GDS, a missing cell or a cell with no shapes on the kit's layers is an error.

| Rule | Figure | Limit |
|---|---|---|
| LU.b | largest distance from any point of N+ Activ outside NWell to a substrate tie | at most 20 um |
| M1.e | smallest space beside Metal1 wider than 0.30 um, over a parallel run above 1 um | at least 0.22 um |
| M2.e to M5.e | the same on Metal2 to Metal5 wider than 0.39 um | at least 0.24 um |
| M1.f to M5.f | the same on Metal1 to Metal5 wider than 10 um, over a run above 10 um | at least 0.6 um |
| TM2.bR | the same on TopMetal2 wider than 5 um outside the inductor mark, over a run above 50 um | at least 5 um |

Layers and derivations follow the kit's KLayout deck (ihp-sg13g2.drc with its latch-up, Metal1, Metal(n) and TopMetal2 tables). N+ is Activ covered by neither pSD nor nSD:block, outside NWell, PWell:block and the DigiSub border. A substrate tie is Activ under pSD in the same region, and it counts only where it touches a contact. A wide line is what survives shrinking the metal by half the width and growing it back, and a space counts only where no other metal lies between.

The check is stricter than the deck in four places, so a layout can pass the deck and fail here:
- The deck flags an N+ area only when no part of it lies within 20 um of a tie, and it grows the ties as an octagon. Here every point of the area must lie within 20 um, measured as a circle.
- The deck takes any P+ Activ as a tie, with or without a contact.
- The deck does not report two wide lines that face each other (two 0.4 um Metal1 lines 0.215 um apart pass it), because a wide line's own copy shields it from its neighbour. Here the metal is checked against itself.
- The deck also flags a line that lies behind a nearer one. Here only the nearer line counts.

Distances along x and y are exact to the database unit. In other directions LU.b reads up to 2 nm low, because the circle is a 360-sided polygon.

`tclsh tests/kit_rules.tcl` draws the test layouts of tests/cases/kit_rule_layouts.py into build/kit_rules and checks the verdict and figures that each one states. make test runs it.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (vdta, gmdac, strongarm, rstring, vcmgen, tgate), netlisted by the build |
| spice/ | the levels above: filter, replica, core, the ramp sense, poltune_ana and the top poltune |
| layout/ | core.tcl and ramp_sense.tcl, the Magic scripts that draw the core and the ramp sense from the kit's generators with the procedures of devices.tcl, and add_extblock.py, which adds the rppd marker that Magic leaves out of the core's GDS |
| rtl/ | poltune_cal, the calibration logic |
| model/ | poltune_model.sv, the real-number model, and poltune_model_bench.sv, its bench |
| benches/ | ngspice benches; cal.tcl, idd.tcl and stab.tcl run the calibration, supply-current and loop-gain benches, model.tcl and f0line.tcl run the model's benches, model_params.tcl and the decks in model/ measure its parameters, and run.tcl holds the helpers |
| meas/ | the bandpass and lowpass measurements from AC data and the sweep's collection, with their tests |
| scripts/ | build helpers, the kit rule check and the long sweeps |
| tests/ | test inputs written by the project, the kit rule tests and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, design notes, and the results of the long sweeps (sweep_codes.md, sweep_tone.md) |

gmdac.sch and rstring.sch are generated by gmdac.py and rstring.tcl beside them: edit the scripts. vdta.sch and strongarm.sch were first placed by one-off scripts that are not kept and have been edited as schematics since. The SPICE levels under spice/ are written by hand; build/logic/poltune_cal.spice, the logic as kit cells for the idd bench, is generated by scripts/synth_logic.tcl and scripts/gates_to_spice.tcl.

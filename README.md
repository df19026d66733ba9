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

The core (filter and replica) and the ramp sense are drawn, and every bench that holds them runs their extracted netlists, capacitance only; the other blocks are schematics. Each figure comes from `signoff sim signoff/poltune.toml BENCH --corner CORNER` of the bench named, run on 25 December 2026 on the circuit of this commit, and supply_current from CI's `signoff run` of that commit, which repeats them all. Open rows are listed, with their reasons, in signoff/pending.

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
| model_agreement, logic_bench, logic_reset, flow_violations, flow_setup_slack, flow_hold_slack | see the specification | not built yet: **open** | | | |
| thd_stretch (stretch) | at most 1% | 0.04% | extracted core and ramp sense | tt | thd |
| f0_calibrated_2pct_stretch (stretch) | 98 to 102 kHz | met at tt, ss_cold, ss_hot and ff_cold, missed at ff_hot (102.36 kHz) | extracted core and ramp sense | all five | cal |
| filter_after_done (the project's own) | tone within 5% of its AC amplitude after done | 0.26 (ss_hot) to 1.15% (ff_hot) | extracted core and ramp sense | all five | cal |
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

Hold rst_n low while the supply ramps, and release it only once ibias and clk are valid. Without a clock the filter stays at the reset code.

The output at out is not valid from reset release until about 66 us after done. During the search the filter tails are held off the DAC's gate line on their own gate capacitance, and they droop by up to 23% at ff_hot (gmdac bench). They rejoin the line at done, and the filter then settles within about four of its time constants, the time that the filter_after_done row allows.

## Use

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with its Icarus bridge (d_cosim, ivlng), Icarus Verilog, xschem, Yosys with read_slang, tclsh 8.6, Magic 8.3, Python with KLayout's module (taken from $PYTHON_EXE, else python3), and the sign-off command `signoff`. `signoff` is the project's sign-off: the last line of `signoff run` is its verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is on the list of open items in signoff/pending.

| Command | What it does |
|---|---|
| `make cal CORNER=tt` | takes the whole circuit from reset release to done with the logic acting, prints the landed code, the clock cycles and fail, then f0, Q and gain at that code |
| `make test` | runs the measurement tests, then `signoff run` on every configuration in signoff/ with the wall and CPU minutes of each bench run, then prints the open items, ending with a line 'N passed, N failed' |
| `make sim BENCH=bp CORNER=ss_cold` | runs one bench at one corner; VDD and TEMP move the supply and temperature, and SAMPLES=12 adds the mismatch samples of the rows that have them |
| `make rules GDS=build/core/core.gds CELL=core` | measures the latch-up tie distance and the wide-metal spaces of one cell of a GDS (see Kit rule check) |
| `make core` | draws the core and the ramp sense with Magic into build/core/core.gds and build/ramp_sense/ramp_sense.gds, measures their kit rules (see Kit rule check), then runs signoff/core.toml: DRC, LVS and extraction of both, the core's Q bench on the extracted netlist and the layout fault |

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, wcs passives), ff_hot (1.32 V, 70 C, bcs passives), ss_hot (1.08 V, 70 C, wcs) and ff_cold (1.32 V, 0 C, bcs). The last two are the extremes of gm/C that the calibration must span.

make model, make logic and make datasheet are not built yet and say so.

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
| benches/ | ngspice benches; cal.tcl, idd.tcl and stab.tcl run the calibration, supply-current and loop-gain benches, with helpers in run.tcl |
| meas/ | the f0, Q and gain measurement from AC data, with its tests |
| scripts/ | build helpers and the kit rule check |
| tests/ | test inputs written by the project, the kit rule tests and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review and design notes |

gmdac.sch and rstring.sch are generated by gmdac.py and rstring.tcl beside them: edit the scripts. vdta.sch and strongarm.sch were first placed by one-off scripts that are not kept and have been edited as schematics since. The SPICE levels under spice/ are written by hand; build/logic/poltune_cal.spice, the logic as kit cells for the idd bench, is generated by scripts/synth_logic.tcl and scripts/gates_to_spice.tcl.

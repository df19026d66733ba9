# Design notes

Each entry is a failure met while designing poltune: what failed, its cause and its fix. Figures name the bench and corner that gave them, and they come from the schematic unless an entry says that they come from the extracted core.

## Measurement

**Q read low on a coarse sweep.** The first f0 and Q measurement took the peak on a parabola in dB against log frequency and the -3 dB edges by linear interpolation. On a synthetic second-order bandpass (f0 97 kHz, Q 5) sampled at 20 points a decade it read Q as 4.80 and the gain 0.26 dB low, because the peak is sharp against the point spacing. The measurement now fits x/|H|^2 = a x^2 + b x + c (x the squared normalised frequency) to the points within 6 dB of the peak. That form is exact for a second-order bandpass, so f0, Q and gain come out within 1e-6 at any spacing (test f0q-1.5), and the -3 dB edges follow from f0 and Q.

## Logic

**Yosys guessed the port order of kit cells.** Yosys's write_spice has no port order for cells read from Liberty, and guessed one for each of the 117 cells, which would have wired the gate-level netlist wrongly. scripts/gates_to_spice.tcl now writes the SPICE netlist from the gate-level Verilog with the port order of the kit's own sg13g2_stdcell.spice, and refuses a cell that the kit lacks. The gate-level Verilog itself was run in Icarus against the kit's Verilog models with cmp_q held low: done rose 76 clock edges after reset release with code 63 and fail high, as in the RTL.

**The calibration transient ran twice.** ngspice in batch mode runs a deck's .tran card again after its .control section has run it, so each cal run cost twice its time. The control section of benches/cal/tran.sp now ends with quit.

**Gate-level logic stopped on 'timestep too small'.** The idd bench runs the logic as 118 kit cells on transistors (about 1000 PSP transistors), and the transient stopped with 'timestep too small' within a nanosecond of a rising clock edge, naming a clock node, a code line or ibias. The edge at which it stopped moved with the options but repeated for a given set. The cal bench, with the same analog circuit, clock path and options but the logic co-simulated, runs through, and the logic alone on transistors also stopped, so the failure lies in the gate-level logic. The Newton iteration fails at the edge and the step is cut down to 1e-20 s. Its cause was not isolated further; only tighter tolerances got past it (reltol 1e-5, or trtol 1 with the sign-off's reltol). First runs, at tt: the logic alone with cmp_q held low stopped at 20.5 us, also with a 10 ns step limit; with abstol 1e-14, vntol 1e-7 and gmin 1e-15 it ran through, but the whole deck with those options stopped at 34 us (ibias). The whole deck with gear, reltol 1e-3 and a 20 ns print step stopped at 8.5 us (the clock buffer's inner node). Copies of it run to 30 us with reltol 1e-3: trapezoidal integration at 20 ns stopped at 19.5 us and at 10 ns at 14.5 us; gear of order 2 at 20 ns at 8.5 us; gear at 10 ns at 21.5 us (clock_in); the small abstol, vntol and gmin at 20 ns at 10.0 us (code0); 10 ns clock edges at 8.5 us; gear at 5 ns reached 30 us, but the whole run with it stopped at 41 us. The logic alone with the sign-off's reltol of 1e-4 and a 5 ns step stopped at 26.5 us (clock_in), and also with a near-ideal clock source (34.5 us), a 1 ns step (33.5 us) or 20 ns clock edges (8.0 us); with reltol 1e-5 it ran through 40 us. Then the whole deck to 130 us at tt: reltol 1e-4 with a 5 ns step stopped at 20.5 us (ibias), and again at 20.5 us with itl4 = 100, and with the Sparse solver in place of KLU; without rshunt at 21.5 us; with trtol = 1 it ran through, in 49 minutes, to the same supply current as below; with abstol 1e-10 at 34.0 us (ibias); with 2 fF on each of the 121 logic nets at 33.5 us (clock_in); with a 20 ns step and itl4 = 100 at 34.5 us. Reltol 1e-5 with a 20 ns step stopped at 34.5 us, with a 20 ns maximum step at 31.5 us, and with vntol 1e-7, abstol 1e-14 and chgtol 1e-16 added at 34.5 us; trapezoidal integration with reltol 1e-5 at 12.0 us. Gear with reltol 1e-5 and a 5 ns step ran through 130 us in 54 minutes on one thread: done rose at 82.5 us, and the supply current was 5.94 uA over 110 to 130 us and over 90 to 110 us alike. The idd bench now carries reltol 1e-5 and the 5 ns step, runs to 170 us so that its window starts 66 us after done (the settling time of the filter_after_done row). Its `signoff sim` run at tt took 73 minutes and gave 5.943 uA over 150 to 170 us and over 130 to 150 us alike, so the bench is given 100 minutes. In CI's `signoff run` the idd run took 60 minutes; it started about 20 minutes in, behind most of the 17 cal runs, and CI took 79 minutes in all. The logic on transistors stays in idd alone; the cal runs co-simulate the SystemVerilog.

**The idd run took an hour, and its stops come from the kit's MOS model.** With the whole circuit and the logic on transistors at reltol 1e-5, idd took 51 to 60 minutes of CI's 67 to 79. Small decks of kit cells at tt (the sign-off's options, 1 MHz clock through 1 kOhm) narrowed the stops down. Four sg13g2_dfrbpq_1 flip-flops that toggle, with their inverters, stopped at 12.0 us on a clock edge. Four flip-flops clocked with fixed data, four latches or four inverters ran through 200 us. So a flip-flop that takes new data is enough, and neither the analog circuit nor the clock buffer is needed. In a copy of the kit's model cards with the PSP gate-current switch off (swigate 0), that deck and three others that had stopped ran through 200 us, while copies with GIDL, impact ionisation or the junction model off stopped as before. The stops therefore follow the PSP gate-tunnelling current of a switching flip-flop. The model source (PSP 103.6) computes the gate-channel current's source-drain partition and its effective drain voltage in separate branches for xg <= 0 and xg > 0, and a step there at a high-impedance node would explain why Newton fails at every step size. That reading was not confirmed by a run. Tolerances, gmin, cshunt, the integration order and the step limit only moved the stop. The logic's gate leakage is about 8.7 nA of its 18 nA at reset (operating points with and without it), so the model cannot be run without it for the supply current. The copy with swigate 0 also landed the logic alone on code 8 with done at 107.5 us, against code 20 at 82.5 us with the kit's model, for the same comparator decisions. That difference was not traced; it is one more reason why no figure uses that copy.

**idd is now two runs.** The analog circuit runs with the logic co-simulated, as in cal (the kit buffers on its own supply, no tone), to 170 us, and records the comparator's decisions. The logic alone then runs as 118 kit cells on transistors, driven by the same clock and reset through 1 kOhm and by those decisions, to 45 us after done, at reltol 1e-5 and a 5 ns step (the setting that ran through). Only gate inputs join the two circuits, so their supply currents add after done. The bench checks that the logic alone lands on the analog run's code with done within 0.1 us of it. In a trial of the logic alone to 170 us (reltol 1e-5, 5 ns step, 39 minutes on one thread) its current over 130 to 150 us and over 150 to 170 us agreed within 0.02%, so a run that stops 45 us after done averages whole clock periods of the same state. At tt the analog run gave 5.8222 uA and that trial 0.11285 uA, 5.935 uA in all against 5.943 uA from the single run on transistors (CI, c5f0984), 0.13% apart. The single run also counted the bench's clock and reset buffers. The synchroniser and rep_on flip-flops, which stay clocked after done, are counted in the logic's current. On the circuit of this commit (cascoded pairs, code 27 at tt) the bench's analog run gave 5.9439 uA and its logic run 0.1131 uA over the first window and 0.1132 uA over the second, 6.057 uA in all, with done at 82.50 us in both runs. That bench run ended on a missing saved vector (fail) after both simulations had finished, so the sum was taken by the bench's script replayed on the two logs; fail is now saved. Its logic run took about 40 minutes on one thread with seven other runs on the machine. The logic run then took 27.5 of CI's 43 minutes (039b5f0), and about 5 s of it went into each clock edge, against 13 ms for a plain 5 ns step: with 260 edges over 130 us the edges, not the length, set its time. It now runs the search at five times the clock rate and the product's 1 MHz from a falling edge two periods after done, to 13 us after done, and averages two 5 us windows from 3 us after done. The runner writes the clock, reset and decisions as PWL sources on that time base, keeping the first 40 ns after each clock edge at full length, so a decision (about 19 ns after a rising edge at tt) keeps its place before the sampling edge. The bench checks that done rises within 20 ns of the analog run's done on the new time base. At tt the logic drew 0.1133 uA over both windows against 0.1131 uA the old way, and the whole bench gave 3.9017 uA (`signoff sim` of idd at tt on the circuit of df1545c, 22 minutes, 18 of them the logic run with two other runs on the machine). In 6 us copies of the logic run, a 10 ns clock edge stopped at 3.1 us and chgtol 1e-13 at 4.8 us, while chgtol 1e-13 with trtol 14 halved the time; no option that loosens the step is used, because the stops come at other times for other decisions. In CI's clean-clone run of dbafe40 the idd bench took 23 minutes and CI 33 minutes, against 31.5 and 43 before. The first clean-clone run after the eight-clock warm-up stopped in idd before any simulation: the resynthesised logic used sg13g2_xor2_1 and sg13g2_or3_1, which the bench's cell list lacked, and the bench's own check named them. The list now holds exactly the cells of the synthesised logic.

**The cal transient stepped at the print step.** ngspice's largest internal step defaults to the print step, so every 170 us cal run took at least 34,000 steps. The cal transient now has a 100 ns step limit. At each corner the landed code, the clock cycles and f0 are those of the 5 ns runs (tt 101.33 kHz at code 20, ss_cold 97.17 kHz at code 25, ff_hot 107.45 kHz at code 20, ss_hot 98.43 kHz at code 45, ff_cold 105.95 kHz at code 4, 78 cycles each), and the tone error after done is 0.38%, 0.33%, 0.90%, 0.31% and 1.36%, against 0.11 to 1.02% before. A cal run takes 3.6 to 4.0 minutes on one thread instead of 7 to 8.5 (`signoff sim`, one run per corner).

## VDTA and filter

**A plain pair had a DC gain of 25.** The sg13_lv NMOS reaches a gm/gds of only 30 to 70 in weak inversion at any length, so a plain source-coupled pair into a PMOS mirror gave a DC gain of 25 into z. Each pair device is now a self-cascode (30u/1.5u, two fingers, over 2u/1u, the top ten times the bottom's W/L), which gave 309 at tt with a 0.36 uA tail (scratch bench, ideal tail, z at vdd/2). At ff_hot the top device runs out of drain voltage when z sits near its own gate, and the gain falls to 93. That is still open (see signoff/pending).

**Long PMOS mirrors lagged too much for Q.** With L = 8 um the mirrors lagged 2.2 degrees at the F output and 6.3 degrees at x+ at 100 kHz. The mirrors are now 1u/3u, and an rppd of 1u by 12u (3.15 kOhm at tt) in series with each capacitor adds about 0.9 degrees of lead per integrator. Without the resistors the net lag at code 32, tt, was 3.75 degrees (Q 6.12, gain +2.57 dB); with them it is about 1.8 degrees. That is a fixed lead, which fits one code best.

**Longer mirrors for matching cost Q.** Mirrors at L = 4 um halved the mismatch spread of f0 and Q, but Q fell to 4.11 at ss_cold, code 46. They were put back to L = 3 um (noted as an open trade: the mirrors of the gm/5 stages run at 36 nA a branch).

**A plain NMOS mirror in the S stage had a 16% gain error** from the difference of its drain voltages. The S-stage NMOS mirrors are self-cascodes (2.5u/0.5u over 1u/2u).

**The S-stage mirrors carried most of the filter's mismatch; the S stage now has one mirror and one output.** The S stage mirrored both branch currents to x+ and x-, so the x+ current passed a PMOS, a PMOS and an NMOS mirror on one branch and a PMOS mirror on the other, and the split below gave 1.35% sigma of f0 to the NMOS mirrors and 0.95% to the PMOS ones. The S pair's gates are now the ports sp and sn, and the drain of the branch-4 cascode is the output x, so that x = gm (sp - sn) with a single PMOS mirror (MPS3 to MPX) on branch 3. VDTA3 senses vcm against out, which gives the x- that it drives into v2. The NMOS mirrors, the second PMOS mirror and the three idle-output diodes are gone, and the S stage draws 1.5 times its tail instead of 3 times. The remaining mirror is 2u/4u, which keeps its error near 1.3% (A_VT 2.2 mV um, gm/I 17 /V at 0.17 uA) without degeneration. Degenerating it to 1 + gm R = 5 would need about 0.24 V of IR, beyond what x at vcm leaves. At 1u/3u the mirror left 1.11% sigma, and at 0.5u/6u or 1u/6u the diode at ss_hot, code 51, took VDTA2's cascode to 10 and 73 mV of Vds. The figures of this entry were taken with 1u by 5u lead bars on the schematic; the bars are now set on the extracted core (Drawn core, below).

The figures below come from the bp bench at tt with 12 samples in a scratch copy whose every device outside the VDTA mirrors has mm_ok=0, and from `signoff sim` at the five corners without samples (schematic). One sample of the old circuit found no operating point, so its figures are over 11 samples.

| Figure (bp, tt, 12 samples, mirrors alone) | before | after |
|---|---|---|
| f0 sigma at codes 32, 11, 51 | 1.62%, 1.82%, 1.49% | 0.90%, 1.05%, 0.81% |
| Q at code 32, range (sigma) | 4.77 to 5.35 (0.191) | 4.85 to 5.14 (0.094) |
| gain at code 32, range (sigma) | 0.56 to 1.47 dB (0.33) | 0.67 to 1.42 dB (0.23) |

| Corner | Q, codes 11, 32, 51 | gain, dB | noise, uV | out loop margin, deg |
|---|---|---|---|---|
| tt | 5.13, 4.99, 4.88 | 0.88 to 0.96 | 214.9 | 72.5 |
| ss_cold | 5.08, 4.92, 4.80 | 0.72 to 0.86 | 198.0 | 73.4 |
| ss_hot | 4.92, 4.82, 4.73 | 0.58 to 0.60 | 228.8 | 74.3 |
| ff_cold | 5.28, 5.14, 5.02 | 1.17 to 1.26 | 208.9 | 70.7 |
| ff_hot | 4.40, 4.47, 4.47 | -0.26 to 0.21 | 229.6 | 72.5 |

Before the change the same runs gave Q 4.73 to 5.26, 0.46 to 1.27 dB and 237.5 to 292.5 uV. Q at ff_hot fell from about 4.85 to 4.40 to 4.47, because the branch-4 cascode now has x, which sits at its own gate voltage, on its drain. At ff_hot its Vds is only about 70 mV, and the output resistance at x drops. The F stage's z has the same arrangement.

The old x+ path had a systematic gain about 4% above the new one (scratch AC deck, 0.35 uA tail), so f0 at a fixed code is 1.9% (ss) to 4.5% (ff) lower, and the calibrated f0 drops with it, because the replica has no S stage. The cal bench landed on code 27 at tt with 96.72 kHz and on code 31 at ss_cold with 94.54 kHz, a miss of f0_calibrated, against 100.12 and 96.42 kHz before. In a scratch copy with t_thr at unit 446 the landings were 99.19 kHz (tt), 98.93 kHz (ss_hot, code 54), 100.16 kHz (ff_cold), 101.11 kHz (ff_hot) and again 94.54 kHz at code 31 (ss_cold). At ss_cold the first ramp, at code 32, ended 8.7 mV above t_thr, while the later ramps extrapolate to about 1 mV below it at code 32, so the first decision drops the MSB and the search can only reach 31. That is also why ss_cold landed on code 31 in each step of f0 attempt 3 (Whole circuit, below). The supply current in the cal bench at tt, after done, is 3.64 uA for the analog circuit (5.94 uA before, idd bench).

**Larger input devices did not give the S output's cascode its headroom (E2, rejected).** The cascode over x (MS4) has its gate on vcm and its drain on x, which the loop holds at vcm, so its Vds is its own Vgs, whatever sits below it. The 30u/1.5u cascode of a gm/5 stage runs deep in weak inversion, and at ff_hot, code 26, VDTA3's MS4 carries 38.9 nA at 31.1 mV of Vgs, with 30.3 mV across it against a Vdsat of 122.9 mV. VDTA2's F cascode (MF2) has 30.0 mV. Input devices of 1u/3u and 1u/4u in place of 2u/1u were tried to gain the 70 to 85 mV that n Ut ln 6 to ln 8 promises. The narrow, long device's threshold is 31 to 37 mV lower, so the stack gained only 35 to 41 mV at 39 nA, and all of it went to the input device, while MS4 stayed at 30.4 mV. The full-tail pairs moved into moderate inversion and lost a third of their gm/I, while the gm/5 pairs lost a tenth, so the ratio that sets Q moved with them. Q fell below 4 at most codes, and f0 at a fixed code fell by 21 to 34%, which would take the ss_cold landing from code 34 to about code 66 (hand), beyond the DAC, so N0 alone could not re-centre it. The gate capacitance of an input device rose from 5.6 to 16.7 fF (1u/3u) and 24.0 fF (1u/4u) at 386 nA, which adds about 25 fF to out with 1u/3u. Narrower cascodes do raise the cascode's Vds (1.5u/1.5u gives 138.5 mV), but they take it from the input device and cost Q in the same way. The figures come from operating points and bp responses of copies of the `signoff sim --schematic` bp decks with the VDTA's devices resized, checked against the unchanged decks. At 1.5u/1.5u the ss_cold response at code 11 peaked at the edge of the sweep and is left out. The sizes of the project are unchanged.

| Variant, schematic | MS4 of VDTA3, Vds and Vdsat at ff_hot, code 26, mV | gm/I of the full and gm/5 input devices, ff_hot, /V | Q at codes 11, 32, 55, tt, ss_cold, ff_hot and ff 1.32 V 70 C wcs | f0 at a fixed code |
|---|---|---|---|---|
| inputs 2u/1u, cascodes 30u/1.5u (as drawn) | 30.3, 122.9 | 23.3, 27.7 | 4.03 to 4.87 | |
| inputs 1u/3u | 30.4, 122.9 | 15.6, 25.2 | 3.46 to 4.08 | -21 to -28% |
| inputs 1u/4u | 30.4, 122.9 | 14.3, 24.4 | 3.36 to 3.93 | -26 to -34% |
| cascodes 6u/1.5u | 97.0, 122.9 | 22.0, 27.3 | 3.70 to 4.39 | -14 to -18% |
| cascodes 3u/1.5u | 119.8, 123.0 | 20.3, 26.6 | 3.22 to 3.85 | -32 to -39% |
| cascodes 1.5u/1.5u | 138.5, 123.6 | 18.1, 24.8 | 2.70 to 3.11 | -52 to -61% |

**The loop-gain bench needed a break in the product netlist.** The first filter carried a 0 V source at the n input of VDTA3 so that the stab bench could inject there, which put an ideal element into the product. The filter is now two subcircuits: filter_loop has the n input of VDTA3 as a port of its own, and filter ties it to out. The stab bench opens the loop on filter_loop alone.

## DAC, vcm and switches

**Bits that switched off kicked the bias line.** The first DAC turned bits off, so their drains rose to vdd and kicked the PMOS bias line through the gate-drain capacitance; the line recovered with about 3 us, which gave a 5.7% overshoot and no 0.1% settling within 10 us. Every bit is now steered to the tail gate line or to a dump diode, and each has its own cascode.

**The cascode bias under the PMOS diode coupled kicks into the line** (0.2% creep). It now has a branch of its own at about ibias/40.

**The ibias mirror drifted over corners.** Mixed finger widths and 5 um length made the unit tail 25% high at ff_hot and collapse at ss_cold. The mirror now uses equal 1 um fingers at 10 um.

**A minimum-length switch had 420 kOhm at mid-supply at ss_cold.** The tgate devices are 0.3u/0.5u: 46 kOhm at ss_cold, 18.9 kOhm at tt, 12.7 kOhm at ff_hot at vdd/2 (scratch bench).

**The held filter tails droop.** While rep_on is high the 32 filter tail gates hold on their own capacitance (about 4 pF, no hold MIM). Gate tunnelling drops the held tail by 8.3% at tt and 22.5% at ff_hot over 80 us (gmdac bench). The filter is not used during the search, and the tails rejoin the line at done, so no row depends on it; the filter's signal during calibration is not specified.

## Calibration: comparator, string and replica

**The StrongARM kicked its inputs by 0.2 V.** With a strong clocked tail and the inputs wired straight to the pair, the common source collapsed and the kick reached 0.2 V, with 14 mV differential before the decision. The tail is now weak (0.3u/4u), and each input is sampled on a 0.25 pF MIM through a small switch that opens while clk is high, so the kick stays on those caps.

**An RC input filter loaded z.** 40 kOhm and 1 pF on each input added 1.13 pF to z, and the kick after the decision still pulled t_cm down 40 mV through the string (residue -4%). It was replaced by the sampling switches above.

**The SR latch gave 0.84 mV of systematic offset.** A NAND latch loaded the two latch outputs differently depending on its state. Reset-state inverters and a NOR latch brought the systematic offset to 0.01 to 0.09 mV (strongarm bench, every corner). The offset sigma over 12 samples at tt is 0.68 mV.

**Auto-zero could not settle in three clocks without a precharge.** At the sample edge z sits about 0.3 V above t_cm. Without a precharge, 3.5 auto-zero clocks left -49% of dV at ff_cold and 6.5 clocks left -0.9%; about 8 clocks would be needed, which takes the search past 80 clocks. The replica now has a port rep_pre: for the second half of the strobe clock two 25 kOhm rppd bars, switched at the rails, take z back to vdd/2 (about 24 uA, only while rep_pre is high). Three auto-zero clocks then leave at most 0.05 mV at every corner (replica bench), against 0.08 mV for 0.5% of f0.

**Precharging from t_cm disturbed the reference.** The first precharge drew from the t_cm tap and moved it, giving -40%. The precharge has its own divider.

**A strobe held to the sample edge spoiled the residue.** The comparator's sampling caps rejoin z when cmp_clk falls. With cmp_clk high until the sample edge they rejoined after the precharge and left -1.9%. The logic now splits the strobe clock: cmp_clk is high for its first half and rep_pre for its second.

**The string needs eight clocks to settle.** After en rises, the taps settle with about 0.8 us; t_cm is 5 mV short after 4 us and 0.04 mV after 8 us. rep_on now rises on the first clock edge after reset release, without waiting for the synchroniser, and the first release comes eight clocks later. The search takes 78 clocks to done, two more than planned and within the 80 allowed. Two more warm-up clocks were added with the ramp sense (below), so it now takes 80.

**The ramp ratio is about 12.4, not 20.1.** z carries the comparator's input switches and caps (0.38 pF) and the stage's own capacitance besides Crep, and the ramp bends (its end slope is 0.85 to 0.92 of its start, replica bench). t_thr is placed by the cal bench instead of by the plan's formula; one string unit moves f0 by about 1%.

**The mismatch decks did not share their mismatch.** In the cal bench the transient and the AC run are two ngspice runs with the same seed, but the transient instantiated kit buffers before the analog block, so the analog devices drew other mismatch values than in the AC run, and the tone check compared two different circuits. The analog block now comes first in both decks. A check with the same seed gave operating points equal to 1e-8 V with buffers after the block, and 5 mV apart with a buffer before it.

## Whole circuit

**The operating point failed at ss_cold, code 8.** The bp bench at ss_cold found no operating point at code 8 (gmin and source stepping failed), and ngspice's transient fallback left the filter dead, 49 dB down. With rep_on low the replica's tail, the string and the hold nodes carry no current, and at 0 C their leakage is so small that those nodes are close to floating. Every run now has ngspice's rshunt of 1e12 Ohm from each node to ground, a leak of 1 pA per volt. Over one 11 us bit that moves the 1 pF hold node by at most about 7 uV, under a tenth of the 0.08 mV residue allowed, and it is smaller than the junction leakage of those nodes at 70 C. With it the bp bench converges at code 8 at ss_cold (Q 4.55 to 4.90, gain 0.39 to 0.72 dB over codes 8, 32 and 46).

**The first calibration landed low.** With t_thr at string unit 419 the search landed on code 11 at tt and f0 was 90.5 kHz. One unit moves f0 by about 1%, so t_thr was moved to unit 429, and the search then landed on code 20 with f0 at 101.3 kHz, Q 4.93 and gain 0.91 dB (cal bench, tt, schematic).

**The hold capacitor was enlarged, and it did not narrow the spread (f0 attempt 2).** After t_thr was placed at tt (attempt 1), the calibrated f0 at the corners was 97.17 kHz at ss_cold, 98.43 kHz at ss_hot, 107.45 kHz at ff_hot and 105.95 kHz at ff_cold: the bcs corners high and the wcs corners low, 10.3% from end to end against the 10% window, so no placement of t_thr alone brings all five inside. With the hold capacitor at 3 pF instead of 1 pF (less switch charge on n at release), the search landed about 8% lower at every corner: tt 92.95 kHz at code 13, ss_cold 90.7 kHz, ss_hot 86.4 kHz, ff_hot 97.3 kHz, and ff_cold 99.5 kHz at code 0 with fail raised. The spread stayed as wide, so the hold capacitor went back to 1 pF. (cal bench, schematic, one run at each corner with each capacitor.)

**The calibrated f0 follows the capacitor corner (mended by attempt 3, next entry).** The calibration makes the replica's gm/C equal to a clock ratio, and the filter's f0 follows only if the filter's gm/C moves with the replica's. The replica's z carries, besides Crep (one 2 pF MIM unit), the comparator's sampling switch, the hold switch, the precharge bars and the stage's own drain and gate capacitance, while each filter node carries about the same stage capacitance on 8 pF. The MIM capacitance is 10% lower at bcs and 10% higher at wcs; the MOS capacitance does not follow it. The ramp ratio at code 24 and tt is 14.1 against 20.1 for Crep alone (replica bench), so, if that shortfall is all capacitance that is not MIM, about 30% of the replica's capacitance is fixed and the calibrated f0 moves by about +2.5% at bcs and -2% at wcs from that alone (with about 7% fixed capacitance on a filter node). This is an estimate from the ratio and has not been split from the gm part by a run. The rest of the spread follows the process: the stage's DC gain falls from 309 at tt to 93 at ff_hot (see the VDTA entry), which bends the ramp. The next attempt is a replica that has the filter's share of fixed capacitance (the stage on a full 8 pF with four times the tail, so that its gm/C stays the same) and the cascoded F output that review finding R2 asks for once the gain moves by more than 20% over the corners. Until then f0_calibrated is listed as open with these figures.

**The ramp coupled into the hold node; the pairs are now cascoded (f0 attempt 3).** The split below found that n, floating on its 1 pF hold, followed the ramp on z by 1.3 to 1.7% through the gate-drain capacitance of the F pair's 30u top device, whose gate was the input. In every VDTA pair (F and S stages, both sides) that top device keeps its size but has its gate on ref, so it is a cascode and the 2u/1u bottom device alone is the input. ref is vcm in the filter and t_cm in the replica, so the cascode's bias follows the inputs' level at every supply without a new port or current. n now moves by 0.01 mV over the ramp at tt (2.9 mV before) and the replica's ramp bends less (end over start slope 0.977 against 0.889). Cascoding the F pair alone left a corner-dependent factor in the F stages' gm that the S stages did not share (ff_hot +4.8% against tt), so the S pair has the same cascode (+3.8%). The cascode took lag out of the loop, and Q fell from 4.83 to 4.43 at tt, code 32, so the lead bars are now 1u by 5u (about 1.3 kOhm) instead of 1u by 12u. The DAC was recentred to N0 = 43 with its finger 1.12u against the reference's 1u, so that codes 8 to 55 span 1.92 in current, and t_thr moved from unit 429 to 443. The bp bench now runs the reset code 32 and codes 11 and 51, the landings at ff_cold and ss_hot. Each step was judged by the cal bench at the corners (`signoff sim ... cal --corner C --samples 0`, schematic, one run each):

| Attempt | ss_cold | ss_hot | tt | ff_cold | ff_hot |
|---|---|---|---|---|---|
| first cut | 97.17 kHz (25) | 98.43 kHz (45) | 101.33 kHz (20) | 105.95 kHz (4) | 107.45 kHz (20) |
| F pair cascoded, t_thr 436 | | | 100.12 kHz (19) | 102.74 kHz (2) | |
| N0 47, lead bars 5u | 95.88 kHz (31) | 98.43 kHz (52) | 99.76 kHz (26) | 103.48 kHz (10) | 104.51 kHz (25) |
| S pair cascoded too, t_thr 441, N0 48 | **94.63 kHz** (31) | 96.54 kHz (53) | 97.94 kHz (26) | 100.77 kHz (9) | 101.67 kHz (25) |
| t_thr 443, N0 43 with 1.12u fingers | 96.42 kHz (31) | 97.84 kHz (51) | 100.12 kHz (27) | 102.11 kHz (11) | 103.12 kHz (26) |

The last line meets f0_calibrated at every corner, with each landing at least 8 codes from either end of the DAC. Its span is 6.9% against 10.6%, so the 2% stretch row is still missed at ss_cold and ff_hot. What is left is the capacitance on z that is not MIM (about 0.7%), the bend at ff_hot, where the cascode has only 74 mV across it at the start of the ramp, and the S-stage mirror gains. The cost is phase margin and noise: the out loop's margin is now 70.1 to 74.0 degrees (78.0 to 80.6 before), and the noise at ff_hot rose from 278 to 292.5 uV against 300 uV (stab and noise benches at the five corners).

**Mismatch moves the calibrated f0 by 4.9% sigma (open).** Twelve samples at tt landed on codes 15 to 26 and gave f0 from 93.6 to 110.8 kHz (sigma 4.9 kHz), three outside 95 to 105 kHz, with Q from 4.60 to 6.03 and gain from 0.22 to 2.66 dB (cal bench, signoff sim with 12 samples, schematic). Auto-zero removes the replica's offset, but not the current gain of its PMOS mirror, nor the gain errors of the filter's mirrors. The first cut's mirrors are 1u by 3u at about 0.18 uA a branch, in weak inversion, where a mirror's current error is its threshold mismatch times gm/I, close to its largest. Mirrors at L = 4 um halved the spread (VDTA entry above). The replica alone, at a fixed code, gives a ramp ratio of 13.83 to 14.77 over the same 12 samples (sigma 2.1%) while its stored offset spreads by 4.3 mV sigma (replica bench): the offset is removed, and what is left is the stage's gm and mirror gain. No run has yet split the rest among the filter's mirrors, the tails, the comparator and the string. The design review's S2 allocation (0.7% sigma for the S mirrors) is not met. The fix is mirrors in strong inversion or with source degeneration, sized for that allocation, with Q confirmed at those sizes before the core is drawn.

**Mismatch after the cascoded pairs (open).** With f0 attempt 3 in place, the same 12 samples at tt landed on codes 22 to 31 and gave f0 from 92.3 to 107.4 kHz (sigma 4.38 kHz), three outside 95 to 105 kHz (cal bench, `signoff sim -j 2 ... cal --corner tt --samples 12`, schematic). The cascodes do not touch the two causes found by the split, the replica's offset at the ramp's start and the S-stage mirrors. Q and gain at each sample's landed code:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code | 31 | 26 | 25 | 26 | 29 | 22 | 30 | 25 | 23 | 26 | 26 | 23 |
| f0, kHz | 107.39 | 98.04 | 92.30 | 104.03 | 102.20 | 97.40 | 96.31 | 96.46 | 92.86 | 101.08 | 98.70 | 97.59 |
| Q | 5.115 | 5.329 | 5.271 | 5.005 | 4.733 | 4.659 | **6.147** | 5.316 | 4.688 | 4.842 | 5.470 | 5.618 |
| gain, dB | 0.38 | 1.57 | 1.43 | 0.74 | 0.69 | 0.16 | **2.60** | 1.11 | 0.16 | 0.21 | 1.25 | 1.40 |

Sample 7 has Q 6.15 and 2.60 dB of gain, outside the Q and gain rows' limits, which judge the five corners without mismatch. The S-stage mirrors carry nearly all of Q's spread (see the split), so their redesign must narrow Q as well as f0.

**The replica's offset stayed in the comparison; the comparator now judges the ramp's rise (ramp sense).** Auto-zero took the replica's offset out of the ramp's rate, but z started each ramp at t_cm plus that offset, and the StrongARM judged the absolute z against t_thr (about 2.8% sigma of f0, split below). spice/ramp_sense.spice now sits between z and the comparator. A 0.5 pF MIM (Cs) runs from z to the comparator's input inp, which a tgate holds at the t_thr tap during auto-zero and leaves floating from release, so inp carries the rise of z from its own start. The other input inn carries the same capacitors and switch, and its Ct has its far plate on a node that steps from vss to vdd just after release, so the comparator flips when z has risen by vdd Ct/Cs. The comparator's own input load is alike on both sides and drops out of that ratio, and the t_thr tap now sets only the common mode. A first trial on the first cut met the 12 samples (95.55 to 104.83 kHz, sigma 2.98 kHz) but calibrated ss_hot to 86.4 kHz: there the first ramp after power-up ran 11% fast, because the replica's tail and auto-zero loop were still settling eight clocks after rep_on. The warm-up is now ten clocks (START = 6), which mends it at exactly the 80 cycles allowed; a precharge of z in the first warm clock did not help. Ct is placed on the extracted core, at 8.25u square (0.207 vdd).

**f0 attempt 4: one-output S stage, ramp sense, drawn core.** With the three changes above and the core's extracted netlist, Ct was placed so that the 12 samples centre on 100 kHz (8.16u gave a mean of 97.9 kHz, 8.25u gives 100.1 kHz), and N0 moved from 43 to 46 so that ss_hot lands 8 codes from the top (code 58 with N0 = 43; f0 at each corner moved by 0.02 kHz or less). The cal bench at the five corners gives 100.51 kHz at ss_cold (code 34), 101.60 kHz at ss_hot (55), 100.71 kHz at tt (28), 100.74 kHz at ff_cold (11) and 103.69 kHz at ff_hot (28), each in 80 cycles with fail low. With 12 samples at tt the calibrated f0 is 97.73 to 102.47 kHz, mean 100.07 kHz and sigma 1.51 kHz, every sample inside 95 to 105 kHz (`signoff sim ... cal --corner tt --samples 12`, extracted core):

| Sample | code | f0, kHz | Q | gain, dB |
|---|---|---|---|---|
| 1 | 27 | 100.69 | 4.900 | 0.77 |
| 2 | 21 | 98.63 | 4.849 | 0.79 |
| 3 | 28 | 100.99 | 4.867 | 0.51 |
| 4 | 29 | 100.23 | 4.843 | 0.67 |
| 5 | 28 | 100.13 | 5.076 | 1.06 |
| 6 | 31 | 97.95 | 4.825 | 0.49 |
| 7 | 28 | 97.73 | 5.231 | 1.15 |
| 8 | 29 | 102.28 | 4.959 | 1.04 |
| 9 | 29 | 100.62 | 4.826 | 0.49 |
| 10 | 28 | 100.04 | 4.955 | 0.65 |
| 11 | 29 | 102.47 | 4.826 | 0.18 |
| 12 | 25 | 99.12 | 4.949 | 0.84 |

Q now spreads by 0.12 sigma at the landed codes (0.43 before), and the largest gain is 1.15 dB. With the S stage drawing 1.5 times its tail instead of 3 times, the supply current at tt is 3.90 uA (idd bench in CI's run of 039b5f0: analog 3.788 uA, logic 0.113 uA), against 6.06 uA before. What is left of the spread is estimated from the earlier split (not run on this circuit): the filter's mirrors (0.90% at a fixed code), the replica's stage (0.8%), the comparator referred through the sense gain of about 0.5 (0.6%), the gmdac's residue (0.47%) and the SAR's step.


**The loop-gain bench searched for the replica's balance at 1.2 V only.** The stab bench finds the n voltage where z equals t_cm by a DC sweep of n from 0.55 to 0.65 V, and at 1.08 V and 1.32 V t_cm (vdd/2) lies outside it, so the bench failed at every corner but tt. It now sweeps 0.45 to 0.75 V in 2 mV steps and then 8 mV around the crossing in 20 uV steps. Phase margins: out loop 78.0 to 80.6 degrees, replica auto-zero loop 88.5 to 90.2 degrees over the five corners (stab bench).

**With ibias off, the search ends at code 63 with fail.** A copy of the cal transient deck with the ibias source set to 0 (tt, schematic) ran from release to done: cmp_q never rose, so the search kept every bit, landed on code 63, and raised done and fail after 78 cycles. The AC step after it has no bias to measure, as expected. This is the run that covers review finding R8.

**A release soon after power-up landed far high.** Every cal deck starts from the operating point with vdd and ibias at their final values, so the DAC had settled before the search began, and no bench ramped the supply. With vdd ramped from 0 V and rst_n released a few microseconds later, the search landed far above the settled code at every corner. The DAC's gate line is fed by ibias/20 through MB2 and carries the gates of MPD, MPF and every bit finger (L = 10 um), and the cascode line by about ibias/40, so the tails are still low at the first strobes and those decisions keep bits that they should drop. The circuit is unchanged, and the Ports section now asks for a wait of 100 us from a valid supply and ibias to the release. benches/cal/powerup.sp ramps vdd, the kit buffers' supply and ibias from 0 in 2 us with the clock running and rst_n low, and releases rst_n 100 us after the ramp. At ss_cold it is part of the cal bench, and the powerup_code row holds its landing to the code of the settled deck. In `signoff sim` of cal with that case run at all five corners (extracted core and ramp sense, logic co-simulated), it landed on 27, 33, 27, 53 and 11 at tt, ss_cold, ff_hot, ss_hot and ff_cold, the settled codes, with done 77.5 us after the release. The run adds about 5.5 minutes on one thread at ss_cold.

**Raising the ramp sense's gain did not lower the comparator's offset at z.** Removing the StrongARM's 0.25 pF sampling capacitors (CP, CN) raised the gain from z to inp - inn from 0.497 to 0.509 over the five corners to 0.655 to 0.678 (cal bench), and the trip stayed at vdd Ct/Cs within 0.03% (scratch deck of the ramp sense and comparator alone, z on 2.3 pF charged by a current source, trip found by bisection of the ramp at each corner). The comparator's offset referred to z did not follow. With only the comparator's devices carrying mismatch, 12 samples at tt gave 2.26 mV sigma before and 2.30 mV after (scratch deck, same seeds). Doubling Cs, Ct and their twins instead (gain 0.63) gave 1.96 mV, and both changes together (gain 0.74) gave 2.17 mV. Split by group, the latch devices M3 to M6 carried 2.14 mV, the input pair 0.67 mV and the sampling switches 0.07 mV. The latch's offset referred to the input grows with the input level (one sample with driven inputs at tt: 0.23 mV at 0.75 V, 0.78 mV at 0.96 V, 1.17 mV at 1.05 V), and the larger threshold swing that comes with a larger gain lifts that level, so the gain bought nothing. t_thr now sets only that level, so it moved from string unit 443 to 340, and the inputs sit at 0.81 V at the decision instead of 1.01 V (tt). The comparator's offset at z is then 1.50 mV sigma without the capacitors and 1.59 mV with them (same deck and seeds), and the decision takes 14 to 22 ns over the corners. Tying the gates to inp and inn and dropping the input switches as well kicked inp by 0.47 V and z by 84 mV during the decision, so the switches stay.

**z lost 3.7% of its capacitance with the sampling capacitors, so Ct grew.** Cs loads z in series with the comparator's input, and an AC run of the release state on the extracted core gave 2.376 pF on z before and 2.293 pF after at tt (3.4 to 3.9% over the corners). The replica then ramps faster and the search lands lower, so Ct and its twin went from 8.25u to 8.40u. With 8.40u the cal bench (cal5_e3) landed 0.19 to 0.47% higher than before at the five corners, read from where the last three decisions cross the threshold, and Ct was trimmed to 8.385u. With that size and the wide string below, every corner lands on the code of f0 attempt 4 (cal5_e4), and where the decisions cross the threshold lies within -0.27 to +0.03% of it. On the core before its dummy ring and with the ramp sense undrawn, twelve samples at tt (cal12) gave 98.63 to 103.49 kHz, mean 100.68 kHz and sigma 1.40 kHz, against 97.73 to 102.47 kHz, mean 100.07 kHz and sigma 1.51 kHz before. Five samples land on the codes that they had, since the core and the DAC draw the same values, and the others moved because the comparator and the string now draw new ones. The mean's rise comes from those draws and not from the threshold, so Ct was not trimmed on it.

**A shorter warm-up left the first ramp fast, because the string settles slowly.** Copies of the cal transient that stop at the first strobe (extracted core, logic co-simulated with START changed) compared the first ramp at code 32 with the same ramp after a warm-up of nineteen clocks. At ss_hot the ten-clock warm-up (START = 6) left it 3.3% fast and eight clocks (START = 4) 20% fast, and at ss_cold ten clocks left it 2.5% fast. Precharging z once in the warm-up helped little (15% fast at ss_hot with eight clocks), because t_cm was still 1.2 mV short at release and rose another 1.3 mV during the ramp, and the replica integrates t_step against the level that it stored. The string (about 600 kOhm, a 2 pF tap capacitor at each of three taps near its middle) settles with about 1.1 us at ss_hot. Its units are now 3u wide, which halves that time and draws 4 uA while rep_on is high, and the logic precharges z in the third clock after rep_on, so the auto-zero loop no longer lifts z from near vss. With START = 4 the first ramp is then within 0.10% of the settled one at ss_hot and 0.07% at ss_cold (0.37% and 0.28% with START = 3), and done comes 78 clocks after release. The wide string without the precharge left 0.92% at ss_hot.

**f0 attempt 5: Ct centred again with the core and the ramp sense drawn.** The dummy ring added 2.9 fF to z, and the drawn ramp sense adds about 0.6% to Ct/Cs through its plates' coupling (inp to z 1.94 fF, inn to step 1.04 fF), so the calibrated f0 rose. With Ct at 8.36u (the 8.385u above less 0.3%) the cal bench gave 100.44 (ss_cold, code 34) to 103.60 kHz (ff_hot, code 28), and the 12 samples at tt 98.32 to 103.49 kHz, mean 101.77 kHz, sigma 1.36 kHz (1.33%). Ct is now 8.29u, 1.7% less, which gives the figures below (`signoff sim` of cal at the five corners and with the 12 samples at tt, core and ramp sense extracted).

| Corner | Code | f0 (kHz) | Q | Gain (dB) | Cycles |
|---|---|---|---|---|---|
| tt | 27 | 99.42 | 4.88 | 0.71 | 78 |
| ss_cold | 33 | 99.32 | 4.71 | 0.45 | 78 |
| ff_hot | 27 | 102.36 | 4.40 | -0.09 | 78 |
| ss_hot | 53 | 99.78 | 4.53 | 0.25 | 78 |
| ff_cold | 11 | 100.65 | 5.19 | 1.14 | 78 |

The 12 samples at tt land on codes 22 to 31 and give 95.84 to 101.56 kHz, mean 99.85 kHz, sigma 1.52 kHz (1.52%), 12 of 12 inside; Q 4.76 to 5.05 and 0.40 to 1.07 dB at the landed codes. The sigma is 1.33% with 8.36u and 1.52% with 8.29u for the same samples, because a sample's landing moves by whole codes of 1.3 to 1.7% each, so the SAR step alone moves a 12-sample sigma by about 0.2%. The stretch row is met at four corners and missed at ff_hot by 0.36 kHz.

## Corner error of the calibrated f0, split

The first cut's calibrated f0 follows the corner (97.17 kHz at ss_cold, 98.43 kHz at ss_hot, 107.45 kHz at ff_hot, 105.95 kHz at ff_cold). Diagnostic decks outside CI split that error into its causes at the five corners (`signoff sim` of scratch benches, schematic, one run per corner, no mismatch): the node admittance of the replica's z and of v1 and v2 at 100 kHz, the in-circuit gm of each stage at code 24, and the replica ramp at code 24 with the real hold capacitor and with an ideal 1 nF one. These decks use ideal AC shorts and an ideal hold, and they are not part of the product.

The largest cause was not one of the three that were suspected. During the ramp, n floats on the 1 pF hold capacitor, and the ramp on z reaches it through the gate-drain capacitance of the F stage's input device (MF2, whose drain is z) and the open z-n switch. n follows z by 1.43% at tt, about 2.9 mV over a 200 mV ramp on a 15 mV step, so the ramp ratio falls from 16.02 (ideal hold) to 14.09. That fraction is MOS capacitance over MIM, so it moves from 1.27% at wcs to 1.70% at bcs.

| Cause, share of the calibrated f0 error at the landing | ff_hot | ff_cold | ss_cold | ss_hot |
|---|---|---|---|---|
| ramp coupled into the held n node | +2.48% | +1.64% | -1.24% | -1.12% |
| switch charge on n at release | +0.36% | +0.34% | -0.32% | -0.31% |
| S-stage mirror gains (gmS1/gmF1, gmS2/gmF3) | +0.72% | +1.02% | -1.25% | -1.18% |
| capacitance on z that is not MIM | +0.87% | +0.74% | -0.63% | -0.56% |
| ramp bend from the stage's output conductance | +1.45% | -0.07% | -0.44% | +0.31% |
| pair compression and ramp start | +0.32% | +0.54% | +0.12% | -0.43% |
| predicted, sum of the above with the filter's residual | +6.51% | +4.89% | -3.96% | -3.66% |
| first cut, cal bench | +6.04% | +4.56% | -4.11% | -2.86% |

The bend and coupling terms grow with the ramp's length, so they are scaled from code 24 to the threshold ratio at which each corner lands (13.59 step heights). Only ff_cold was rerun at its landing code (code 4, ratio 13.52). Every corner then closes within -0.93 to +0.34% of the cal bench's figure, inside one LSB. Other figures of these runs:

- z carries 0.51 pF besides Crep (20%, not the 30% first estimated). About 0.25 pF of it is the comparator's sampling MIM, so about 10% is capacitance that is not MIM. v1 and v2 carry 1.6 to 1.9% besides their four units.
- The stage's DC gain at mid-ramp is 219 to 339. It falls to 94 only at the start of the ramp at ff_hot. With n floating, the gain that the ramp sees is 48 to 63.
- gmF1 of the filter equals the replica's gm within 0.2% at every corner, and the filter's f0 follows sqrt(gmF1 gmS1 gmS2 / gmF3)/(2 pi C) within 0.3%.
- A replica stage at four times the tail on four 2 pF units narrowed the span of the ramp ratio over the corners only from 13.8 to 13.0 points at code 24, because it leaves MF2 and the hold capacitor as they are.

The order of mending is therefore the coupling into n first (a cascoded F output takes z off MF2's drain and also raises the stage's gain), then S-stage mirror gains that hold over the corners, then the replica node's fixed capacitance.

## Mismatch of the calibrated f0, split by device group

The 4.9% sigma of the calibrated f0 over 12 samples at tt was split by device group with the kit's per-instance mm_ok switch: in a scratch copy every kit device got mm_ok from a group parameter, and each run left one group's mismatch on (`signoff sim -j 1 ... --samples 12`, seeds 1 to 12, schematic). The filter groups were judged by the bp deck at code 24 alone, the replica by its ramp sequence inside the whole analog block at code 24, the comparator by the strongarm bench. A frozen instance draws no random number, so one group's devices draw the same values in every bench that instantiates the analog block first. A small deck first showed that mm_ok=0 freezes the kit's MOS, cap_cmim and rppd alike (a frozen rppd sits 0.23% above its value without mismatch models, because the kit's zero-sigma draw for it is 1).

| Group | f0 at code 24, sigma | ramp ratio, sigma | calibrated f0, estimated sigma | Q, sigma |
|---|---|---|---|---|
| F-stage PMOS mirrors | 0.63% | | 0.63% | 0.026 |
| S-stage PMOS mirrors | 0.95% | | 0.95% | 0.205 |
| S-stage NMOS mirrors | 1.35% | | 1.35% | 0.221 |
| input pairs | 0.29% | | 0.29% | 0.071 |
| gmdac (ramp follows it with a correlation of 0.99) | 2.36% | 2.02% | 0.47% | 0.055 |
| replica, with its offset at the ramp's start | | 0.80% | 3.23% | |
| comparator (0.64 mV sigma) | | | 0.31% | |
| string | | | 0.17% | |
| filter capacitors, lead resistors, output diodes, vcm | 0.01% or less each | | | 0.002 or less |
| every group on | 3.73% | 2.54% | 4.38% | 0.428 |

The root-sum-square of the groups is 3.76% with the SAR's quantisation, within the uncertainty of a 12-sample sigma. Combined sample by sample, the all-on runs predict 95.1 to 110.2 kHz against the cal bench's 93.6 to 110.8 kHz for the same seeds.

**The replica's offset stays in the comparison (open).** The largest share was not expected. Auto-zero takes the replica stage's offset out of the ramp's rate, but z starts the ramp at t_cm plus that offset, and the StrongARM compares the absolute z against t_thr, about 204 mV above t_cm. With the replica alone carrying mismatch, the stored offset spreads by 5.8 mV sigma, which moves the calibrated f0 by about 2.8% sigma. The cal bench with the replica's mismatch alone gave 95.4 to 107.2 kHz (sigma 4.0%), three samples outside 95 to 105 kHz, as many as with every group on, while Q stayed within 4.89 to 4.98. The fix is to compare the ramp's increment rather than its level, by storing z's level at the end of auto-zero on the comparator's side. After that the S-stage mirrors lead, for f0 and for Q, and on their own (0.95% and 1.35%) they already exceed the 0.7% allocated to them. The gmdac needs no more area, because the replica follows it.

## Drawn core

The core (filter and replica) is drawn by layout/core.tcl from the kit's own Magic generators, one cell for each device size, placed and wired by the script. The 2u/1u input devices of the F and S pairs of all four VDTAs lie in one row, each pair mirrored about the row's centre, with the replica's two pairs on the centre and a dummy at each end, so that a linear gradient moves the replica's gm as it moves the filter's. The 30u/1.5u cascodes sit beside the row and each VDTA's four mirror devices directly above its cascodes, then the switches and the lead bars. The nine 2 pF units form a 3 by 3 array above, with Crep at its centre, C1 on the corners and C2 on the edges. A ring of dummy MIMs closes the array at its own pitch and gap, 10 um strips along the sides and 10 um squares at the corners, so that the edge units see the same neighbours as Crep. Both plates of every dummy are on vss, the schematic lists them, and LVS drops them as shorted devices. Full units as dummies would have doubled the core's area, and a strip just wider than the 9.5 um gap already gives an edge unit its neighbour's edge. Every MOS and rppd has the generator's own guard ring, so the largest distance from N+ to a tie is 2.24 um (kit rule check). The core measures 53,830 um2 and passes DRC and LVS (`make core`).

| Net | Extracted capacitance | Estimate on the schematic |
|---|---|---|
| z | 53.7 fF | 20 fF |
| v1 | 19.7 fF | 20 fF |
| v2 | 55.6 fF | 20 fF |
| out | 44.0 fF | 20 fF |
| n of the replica | 42.5 fF | 10 fF |

The ramp sense is drawn as a cell of its own by layout/ramp_sense.tcl, with the core's generators, wiring and channel. Its sixteen MOS lie in one row under a single channel, and its four MIMs in one row above: Ct's twin, Cs, Cs's twin and Ct from left to right. The row is a mirror image about its centre. The two reset tgates pair device for device, and in the inn switch the pass devices take inn on the outer strip, as the inp switch puts inp there. inp joins the bottom plate of Cs to the top plate of Ct's twin beside it, and inn joins the bottom plate of Cs's twin to the top plate of Ct, so both inputs carry the same plates, the same landing and the same track length. For that, Cs's twin now has inn on its bottom plate and vss on its top plate (spice/ramp_sense.spice), and the schematic's estimated wire loads are gone. The cell measures 75.7 by 37.7 um, passes DRC and LVS (`signoff run signoff/core.toml`), and its largest distance from N+ to a tie is 0.73 um (`make rules`). Its Cs and Ct sizes are set at the top of the script.

| Net | Extracted capacitance | Of which | Estimate on the schematic |
|---|---|---|---|
| inp | 14.54 fF | 10.41 fF to vss, 1.94 fF to z, 0.80 fF to rep_rst | 10 fF |
| inn | 14.56 fF | 10.98 fF to vss, 1.04 fF to step, 0.80 fF to rep_rst | 10 fF |
| step | 8.60 fF | | 5 fF |

The difference between inp and inn is 0.03 fF (`signoff extract signoff/core.toml ramp_sense`). The couplings to z and to step are the fringe of each input's own MIM, so they add about 0.4% to Cs and 1.0% to Ct. Through the extracted ramp sense the comparator flips at a rise of z of 0.2078 vdd against 0.2069 vdd on the schematic, and the sense gain is 0.5055 against 0.5058 (strongarm bench, tt). The cal bench on both extracted cells lands tt on code 29 at 101.84 kHz, as before, and ff_hot on code 29 at 104.85 kHz against code 28 at 103.60 kHz (`signoff sim -j 2 ... cal --corner tt,ff_hot --samples 0`), 0.15 kHz inside the 105 kHz limit. Ct has not been placed again on the drawn ramp sense, and the other three corners and the 12 samples have not been run on it.

**The strongarm bench stopped on its cell list.** With the ramp sense extracted, tgate is no longer instantiated by any deck, and signoff refused the strongarm bench because its cell list named tgate. tgate is now only in the library, for the schematics of the core and the ramp sense.

**The extracted core raised Q by about 7%.** On the first drawing (VDTA with two S outputs, 1u by 5u lead bars), the core's own bench (core_q, tails fed at 72 nA a unit) gave Q 5.21 to 5.78 over the five corners on the extracted netlist, and the bp bench gave 0.45 to 0.65 dB more gain than on the schematic, 1.91 dB at ff_cold against the 2 dB limit. Deleting groups of capacitors from the extracted netlist (bp, tt, code 32) traced the rise mostly to the S-stage mirror and cascode nodes of VDTA1 and VDTA2 (9 to 21 fF each, half of it to the substrate and the PMOS wells), then their F stages and out. The layout moves that helped were drains of the 30u cascodes on the middle strip of their two fingers, short Metal2 on the cascodes, and each VDTA's mirrors directly above its cascodes. The rest is taken back by the lead bars, whose length is now set on the extracted core. With the one-output VDTA, core_q gave Q 4.95 to 5.16 at tt for bars of 12u to 9u; the bars are 1u by 9u, which gives core_q 4.64 (ff_hot) to 5.35 (ff_cold), and the bp bench on the extracted core Q 4.36 to 5.20 and -0.32 to 1.14 dB at codes 11, 32 and 51 over the five corners.

**A control line beside the hold node halved the replica's ramp.** After the VDTA lost its second S output, the core was drawn again with one mirror band, and the whole circuit on that extraction searched to code 63 with fail at every corner (cal bench, ramp sense in place). In the replica, n jumped by 7.3 mV when the auto-zero switch opened, so the pair saw 7 mV of the 15 mV step and the ramp at code 32 rose 138 mV against 275 mV on the schematic (a copy of the cal deck saving the replica's inner nets, tt). The new track order had put n beside rep_run, which rises from 0 to 1.2 V at release, with 7.8 fF between them against about 1 pF of hold capacitor; the first drawing had 2.3 fF there. The hold node is now wired on the lowest track of each channel with a vss track beside it, and its largest couplings to switching nets are 1.50 fF (rep_run) and 1.35 fF (the dummy switch's inverted gate, which moves the other way).

**The replica's extra wiring lowered the calibrated f0 by 2%.** z carries 2.7 to 2.8% of Crep in wiring, against 1.2 to 1.4% on C1 and C2, so the replica ramps slower than the filter's integrators run, and the search lands low. On the first drawing tt calibrated to 97.96 kHz at code 26 on the extracted core, against 100.12 kHz at code 27 on the schematic (cal bench). The threshold is therefore placed on the extracted core.

## Crossings

Each block's shortest bench was run once at four crossings that the CI corners do not cover (`signoff sim`, schematic, no mismatch samples, the first cut's sources). The passive-against-transistor crossings were run as scratch corners added to a copy of the limits file, since the locked file holds only the five CI corners.

| Figure | X1: ss, 1.08 V, 0 C, typical passives | X2: ff, 1.08 V, 70 C, bcs | X3: ss, 1.08 V, 0 C, bcs | X4: ff, 1.32 V, 70 C, wcs |
|---|---|---|---|---|
| cal: landed code, cycles | 19, 78 | 27, 78 | 13, 78 | 31, 78 |
| cal: calibrated f0 (95 to 105 kHz) | 99.67 kHz | **107.87 kHz** | 102.59 kHz | 99.32 kHz |
| cal: tone error after done | 0.37% | 0.90% | 0.44% | 0.06% |
| bp: Q at codes 8, 32, 46 | 4.77 to 5.10 | 4.72 to 4.84 | 5.04 to 5.35 | 4.34 to 4.59 |
| bp: gain at codes 8, 32, 46 | 0.82 to 1.10 dB | 0.80 to 0.85 dB | 1.34 to 1.55 dB | 0.05 to 0.25 dB |
| noise, 1 kHz to 1 MHz | 234 uV | 276 uV | 247 uV | 253 uV |
| stab: out loop and replica phase margin | 79.5, 90.1 deg | 79.7, 89.4 deg | 79.0, 89.9 deg | 80.0, 89.4 deg |
| vcmgen: vcm error | -0.003% | -0.002% | -0.003% | -0.001% |
| gmdac: range against code 24 | 0.698 to 1.491 | 0.699 to 1.487 | 0.698 to 1.491 | 0.699 to 1.487 |
| strongarm: offset, kick on t_thr | 0.04 mV, 7.3 mV | 0.09 mV, 19.8 mV | 0.03 mV, 8.1 mV | 0.07 mV, 26.0 mV |
| replica: ramp ratio at code 24, stored offset | 14.34, 0.15 mV | 13.18, 1.41 mV | 15.35, 0.16 mV | 12.34, 1.73 mV |

Every bench ran at every crossing. The one miss was the calibrated f0 at X2, the ff_hot miss of f0_calibrated at the low supply, with the same cause. After f0 attempt 3 (cascoded pairs, recentred DAC) the cal bench was run again at the four crossings: X1 98.43 kHz (code 25), X2 102.95 kHz (code 32), X3 99.30 kHz (code 18) and X4 101.17 kHz (code 42), 78 cycles and a tone error of 0.08 to 0.90% each, so every crossing now meets f0_calibrated. The other benches of the table were not run again after attempt 3. At X3 one operating point of the stab bench converged only through ngspice's transient fallback, and its figures agree with the neighbouring corners. The lowest Q of the crossings is 4.34 at X4, code 46.

## Design benches at every corner

The replica, strongarm and gmdac benches judge no row; their figures guide the design. Each was run once at each corner and, where named, with 12 mismatch samples at tt (`signoff sim signoff/poltune.toml BENCH --corner C`, schematic, 24 and 25 December 2026).

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| replica: dV at the string, mV | 14.99 | 13.46 | 16.53 | 13.42 | 16.58 |
| replica: ramp ratio after auto-zero, code 24 | 14.14 | 13.42 | 14.06 | 11.36 | 16.90 |
| replica: change of the ratio after the 12-clock sequence, % | -0.30 | -0.37 | -0.18 | -0.38 | -0.21 |
| strongarm: offset from the real taps, mV | 0.10 | 0.02 | 0.05 | 0.05 | 0.04 |
| strongarm: kick on t_thr during the decision, mV | 16.6 | 6.6 | 31.0 | 8.8 | 26.9 |
| strongarm: t_thr 0.95 us after the strobe, mV from its level before | 0.0014 | 0.0012 | 0.0017 | 0.0016 | 0.0013 |
| gmdac: tail at codes 0, 24, 63, nA | 50.6, 72.6, 108.1 | 47.1, 67.5, 100.6 | 54.0, 77.3, 115.0 | 48.6, 69.6, 103.6 | 53.0, 75.9, 113.0 |
| gmdac: range against code 24 | 0.698 to 1.490 | 0.698 to 1.491 | 0.699 to 1.487 | 0.698 to 1.489 | 0.698 to 1.489 |
| gmdac: replica tail to 0.1% after a 16-code step up / down, us | 1.79 / 1.92 | 1.83 / 1.93 | 1.96 / 2.11 | 2.11 / 2.25 | 1.63 / 1.75 |
| gmdac: held filter tail droop over 80 us, % | -8.9 | -3.8 | -22.9 | -3.9 | -19.4 |
| gmdac: replica tail over a filter tail | 1.0011 | 1.0005 | 1.0035 | 1.0006 | 1.0024 |

With 12 samples at tt: the replica's ramp ratio is 13.83 to 14.77 (sigma 2.1%) and its stored offset spreads by 4.3 mV sigma; the strongarm's offset is -1.30 to 1.26 mV (sigma 0.71 mV, within the 1 mV allocation), and t_thr returns to within 0.0015 mV of its level before each decision.

**The replica tail settles slower than two clocks at the hot corners.** After a 16-code step the replica tail reaches 0.1% in up to 2.25 us (ss_hot), beyond the two reset clocks of the plan. The sequence changes the code at the sample edge and gives it three auto-zero clocks, about 3 us, before the ramp starts. No bench yet measures the ramp right after a code step at ss_hot; the replica bench holds its code.

**The strongarm bench lost its sweep when t_thr moved.** The bench ramps z through 8 mV around the t_thr tap, and its centre was still at unit 419 after t_thr moved to unit 429, so the comparator never flipped inside the sweep and the bench failed at every corner. It now centres on unit 429.

**The opened core first carried every cell of the netlist.** The stab bench copies the extracted core into a subcircuit of its own with VDTA3's n input and the replica stage's n input cut off their nets. Its first copy took the text from the core's header to the last .ends of the netlist, because a Tcl regular expression takes the greediness of its first quantifier, so the non-greedy body matched greedily. ngspice ignored the nested cells as redefinitions and warned, and the margins were not affected (70.09 and 85.78 degrees at tt both times). The bench now reads the core line by line up to its own .ends.

**The strongarm bench took the latch's start for a decision.** Through the ramp sense the bench searches for the rise of z at which q sets, cycle by cycle. The SR latch comes out of the operating point with q and qb both at mid-supply, and at ff_hot it resolved high at the first release, before any strobe, so the bench read a flip in the first cycle and stopped with its own error. It now reads q only after the first decision, which must be low. Its idle current was first averaged during a ramp of z, while the inputs moved, and read slightly negative (-0.003 nA at tt, -0.19 nA at ss_cold). It is now averaged late in the auto-zero after the flip, with the inputs still.

## Build

**make cal and make sim failed on a fresh clone.** Both depended on the netlists and the logic but not on the layout, so on a clone with no build folder signoff stopped with "layout of core: there is no file build/core/core.gds" (make sim BENCH=bp at tt, tried on a clone of 18e3893). Both targets now depend on layout too, and .ci/run runs `make sim BENCH=bp CORNER=tt` on the emptied build folder before anything else, which fails without that dependency.

## Model

**The mirror time constants were scaled by the tail current twice.** Every fitted figure of the first model was kept as a ratio to its stage's tail current, and the mirror time constants, kept as a product with it, were multiplied by the tail once more when they were read back. The mirror poles then sat near 1e-21 s, so the model lost the lag that the rppd leads are sized against, and at code 32 at tt it gave Q 4.16 and -0.69 dB against the transistors' 4.83 and +0.67 dB (model bench, bp sweep). The time constants are now divided by the tail current, and the model's line lies within 0.2% in f0, 0.03 in Q and 0.04 dB of the transistors' bandpass at every code at tt (doc/sweep_codes.md).

**The explicit step moved the model's tone off its own AC response.** The first transient relaxed each lead capacitor toward its node over a 2 ns step, as if the node stood still, while the node moves with the capacitor. That undercharges C1 and C2 by about 5% a step, so a 100 kHz tone on the response's slope came out 14% above the model's AC figure at 2 ns and 3% at 0.5 ns. The node now sits the lead's drop above its capacitor, the capacitor takes the lead's current, and cp rides with C1 and C2 in the transient, since the lead's 2.4 kOhm is small against cp's reactance. The tone at f0 is now within 0.3% of the model's AC response at 2 ns.

**The model's replica took the pair's compression twice.** The replica's gm is read by AC in its release state, with the ramp's own 15 mV across the pair, so the reading is the pair's slope there, about 4% below its slope at balance. The model's tanh law compressed it a second time, its first ramp ratio at code 32 came out 16.98 against the transistors' 17.67 at tt, and its calibration landed on code 30 against the transistors' 27. The model now takes the gm at balance whose tanh slope at that drive equals the reading, and then lands on code 27.

**The z node's AC conductance bent the model's ramp too much at ff_hot.** With p and n held, z shows 6.1e-8 S at code 32 at ff_hot, which bends an 8 us ramp on 2.1 pF by about 20%. The transistors' ramp slope falls only 6% from its second clock to its eighth, so the model's ramp ratio was 16.80 against 17.71 and its calibration landed on code 31 against the transistors' 27 (model bench at the five corners). The model now scales z's conductance so that its bend at the ramp code equals the transistors' (ramp_decay, read from the slopes over the second and third and over the seventh and eighth clocks of the ramp), and keeps the AC trend against code. Its ramp ratio at ff_hot is then 17.94 against 17.71, and it lands on code 25 against the transistors' 27 (model bench at the five corners in the `make sweep-codes` run).

**Cold operating points of the DAC took a thousand Newton steps.** Each cold operating point of the analog block needed about 1100 Newton iterations with gmin stepping (1.4 s at tt), and ngspice starts every analysis cold. A DC sweep of the codes fell back to gmin stepping at steps that turn a bit off, and with the DAC's bit inverters made ideal in a scratch copy most of those failures went away. The model's parameter decks run once to an operating point and again with it as nodesets, which brings each later point to a few tens of iterations at most. Nodesets help only from a state with fewer bits on, so the DAC deck runs each quarter of the codes from its lowest code. In ngspice's control language `>` and `<` in a `let` are file redirection, so comparisons use `gt` and `lt`.

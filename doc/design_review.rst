Design review
=============

The plan was reviewed before any circuit existed, by reviewers who worked
concrete cases through it with only the requirements and the plan in hand.
Each finding below was shown with a failing case. The fix is now part of the
design, and the last column names the run that covers it. No limit was eased.

A second review of the same plan added cases S1 to S3. Their status is given
against the first cut of the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The replica's input offset divides by the 15 mV step, not by the
       300 mV ramp. A 100 um2 pair has about 0.6 mV of offset sigma, so f0
       moves by about 4% sigma and twelve mismatch samples rarely all pass.
     - blocks f0 rows
     - Auto-zero during the reset clocks: z tied to n, n held on at least
       1 pF with a half-size dummy switch, then p steps to t_step.
     - f0_calibrated_mismatch (12 samples); replica bench with 12 samples
   * - R2
     - The replica's finite output resistance pulls z toward its own mirror's
       balance voltage. At A = 300 the error moves from +1% at ss_cold to
       +5% at ff_hot.
     - blocks f0 at corners
     - The auto-zero starts the ramp at the balance point, which leaves only
       the ratiometric sag Rs/(2A). If A moves by more than 20% over the
       corners, the replica output is cascoded. In the first cut A moved
       from 309 (tt) to 93 (ff_hot); every pair of the VDTA cell now has a
       cascode on ref, and f0_calibrated is met at the five corners.
     - f0_calibrated at five corners; replica bench at every corner
   * - R3
     - With dV one string unit, t_thr moves f0 in 5% steps, so the sag and
       half-LSB corrections cannot be placed.
     - blocks f0 in the worst case
     - dV spans at least four string units and t_thr is placed within 0.5%.
     - replica bench (ramp ratio at tt); function_typical
   * - R4
     - StrongARM kickback lands on t_thr, a high-impedance tap, and moves it
       by about 0.1 V during the decision.
     - blocks f0 rows
     - t_cm and t_thr carry at least 2 pF of MIM each, and the comparator's
       1 mV offset budget includes kickback.
     - strongarm bench fed from the real string taps; f0_calibrated
   * - R5
     - The random share of the f0 budget did not close, and 42 tail units on
       one gate line cannot both settle in two clocks and match to 0.6%.
     - blocks f0 mismatch row
     - Comparator sigma at most 1 mV; filter tails held off the DAC line
       during the search; replica-to-filter tail sigma at most 0.6%.
     - f0_calibrated_mismatch; gmdac bench (settling, 12 samples)
   * - R6
     - A net lag of 1.3 to 1.5 degrees at f0 from the out pole and the
       mirror poles gives Q near 5.7, more at ff_cold.
     - blocks Q row
     - Net excess phase at most 0.35 degrees at the centre; out pole counted
       with its load and gates; Q budget +20%/-15% with a load share.
     - q_untrimmed and bp_gain at codes 8, 32, 46 at every corner; stability
   * - R7
     - vcm reaches out with a gain of about 6.4 at f0, since C1 and C2
       return to vss. A 1 pF vcm takes the noise near 290 uV at ff_hot.
     - loses noise margin
     - vcm carries at least 10 pF, and the noise estimate counts vcm and the
       S-stage mirrors.
     - output_noise at every corner with vcmgen on transistors
   * - R8
     - No bias at reset release, or a stuck comparator, ends the search at
       code 0 or 63 and raises done with f0 far off.
     - minor (silent wrong trim)
     - New output fail, raised with done when the search ends at 0 or 63.
       rst_n must be low while the supply ramps.
     - one whole-circuit run with ibias off (design notes): code 63, done
       and fail high after 78 cycles
   * - R9
     - A cal run with about 1,000 MOS of logic as kit cells takes 2 to 6
       minutes, and 17 such runs fill the CI time.
     - loses CI margin
     - Cal runs co-simulate the SystemVerilog logic with one kit buffer on
       each output; only idd runs the logic as kit cells.
     - CI wall time per bench, printed by the test script
   * - R10
     - Kind models has no DRC, LVS or extraction check, so the drawn core
       would be judged nowhere.
     - blocks the check once drawn
     - The drawn core gets its own configuration of kind analog.
     - not built yet (listed in signoff/pending)
   * - R11
     - The sequence takes 11 clocks a bit, not 10, so about 70 clocks, and
       auto-zero may need a third reset clock.
     - minor
     - The sequence was held within 76 clocks. After S1 it takes 12 clocks a
       bit and 78 in all, within the 80 allowed.
     - cal_cycles at every corner
   * - S1
     - At the sample edge z sits about 0.34 V above t_cm. Closing the z-n
       switch leaves about 0.23 V on 3 pF, and the stage cannot settle the
       residue below 0.08 mV in two 1 us reset clocks, so a bit can be kept
       wrongly.
     - blocks f0 rows
     - Held. For the second half of the strobe clock (rep_pre) two 25 kOhm
       rppd bars take z back to vdd/2, then three auto-zero clocks follow:
       12 clocks a bit. The residue is at most 0.05 mV at every corner. The
       string's warm-up adds two clocks, so done comes 78 clocks after
       release, within 80.
     - replica bench (residue at release); cal_cycles
   * - S2
     - The random f0 shares add to 1.13% sigma (S mirrors 0.84%, tails
       0.52%, comparator 0.33%, string 0.3%, and the replica's own offset
       0.33%, which enters because t_thr is fixed). With the other shares the
       total is 5.7% against 5%.
     - blocks f0 mismatch row
     - Held. Shares reallocated: S mirrors 0.7% sigma, tail matching 0.5%,
       replica offset 1 mV. The root sum is then 0.86%, or 2.6% at three
       sigma, and the total 4.9%. Q must be confirmed with those mirror sizes
       before the core is drawn. The first cut's mirrors do not meet 0.7%:
       12 samples at tt give f0 from 93.6 to 110.8 kHz (sigma 4.9%), and the
       replica alone spreads its ramp ratio by 2.1% sigma (design notes;
       f0_calibrated_mismatch is open in signoff/pending).
     - f0_calibrated_mismatch; q_untrimmed
   * - S3
     - The cal bench measures f0 by .ac, which solves a fresh operating
       point, and idd averages a maximum only, so a filter that stays at a
       rail after done would pass every row.
     - blocks function after done
     - Held. The cal transient runs on to 170 us, about 86 us after done,
       with a 5 mV, 100 kHz tone at in3. The row filter_after_done requires
       the tone at out over the last 20 us (from about 66 us after done) to
       be within 5% of the amplitude that the AC run at the landed code
       gives. The idd average starts at the same time, about four filter
       time constants after done.
     - filter_after_done (cal bench); idd

Review of the first cut
-----------------------

The landed first cut was reviewed next: its netlists, one calibration
waveform at tt, the CI run of its last commit and the open items. Cases C1
to C6 come from that review. Cases D1 to D4 come from a review of the
redesign direction for corners, mismatch and layout, worked by hand against
the first cut's figures before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Twelve samples at tt give a calibrated f0 of 93.6 to 110.8 kHz
       (sigma 4.9%), three outside 95 to 105 kHz. The S stage's x+ passes a
       PMOS, a PMOS and an NMOS mirror of 1 to 3 um2 in weak inversion. For
       a plain mirror, lag at f0 times squared current error is fixed by the
       branch current, so at 90 to 180 nA no sizing gives 1% error for under
       a degree of lag.
     - blocks f0_calibrated_mismatch
     - Fixed. The split (design notes) found the replica's stored offset
       first, then the S-stage mirrors. The comparator now judges the
       ramp's rise from its own start (ramp sense), and the S stage has one
       output through a single 2u/4u PMOS mirror, so no NMOS mirror is on
       the f0 path. Twelve samples give 97.73 to 102.47 kHz (sigma 1.51%)
       on the extracted core. Degeneration was not needed.
     - f0_calibrated_mismatch; bp with 12 samples at a fixed code
   * - C2
     - The calibrated f0 follows the corner: 107.45 kHz at ff_hot,
       105.95 kHz at ff_cold, 97.17 kHz at ss_cold. The replica's z carries
       a far larger share of capacitance that is not MIM than a filter node,
       its ramp bends where the stage's gain falls (309 at tt, 93 at
       ff_hot), and the S path does not enter the replica.
     - blocks f0_calibrated
     - Fixed in part. Diagnostic runs split the error (design notes). Its
       largest cause was a fourth one: the ramp on z coupled into the held n
       node through the F pair's input device. Every pair's top device is now
       a cascode with its gate on ref, the DAC is recentred and t_thr is
       placed again. The calibrated f0 is 96.42 to 103.12 kHz at the five
       corners. The S-stage mirror gains and the capacitance on z that is
       not MIM remain, so the 2% stretch row is met at tt alone.
     - f0_calibrated at five corners
   * - C3
     - ff_cold lands on code 4, exactly the function_corners bar. The filter
       there needs about code 0 for 100 kHz and ss_hot about code 46, so a
       mismatch sample at ff_cold can end the search at 0 with fail.
     - blocks function at a corner under mismatch
     - Fixed. The DAC finger is 1.12u against the reference's 1u, so codes
       8 to 55 span about 1.9 in current. With N0 at 46 the corners land on
       codes 11 (ff_cold) to 55 (ss_hot), and the bp bench runs codes 11, 32
       and 55.
     - function_corners; cal at five corners
   * - C4
     - CI took 79 minutes, 60 of them in idd, with the gate-level logic at
       reltol 1e-5 and a 5 ns step. On a 2-core machine the same CI would
       pass the 120 minutes allowed.
     - blocks landing
     - Fixed. idd is two runs: the analog circuit with the logic
       co-simulated, then the logic alone as kit cells on transistors,
       driven by the comparator decisions that the first run recorded. Their
       supply currents add after done. The cal transient's largest internal
       step is 100 ns. CI prints each bench's wall and CPU minutes.
     - supply_current (idd); CI's bench times
   * - C5
     - Under mismatch one sample reaches Q 6.03 and 2.66 dB of gain at its
       landed code. The rows judge Q and gain at five corners only, and a
       redesign for C1 must not raise Q's sensitivity.
     - watch
     - Fixed. With the one-output S stage the twelve samples give Q 4.83
       to 5.23 and 0.18 to 1.15 dB at their landed codes (cal bench,
       extracted core).
     - cal with 12 samples
   * - C6
     - The drawn core needs its own configuration of kind analog, and every
       configuration must include a locked limits file of its own name.
     - blocks the drawn core's check
     - Fixed. signoff/core.toml includes signoff/core.limits.toml and adds
       the core's layout, its Q on the extracted netlist (core_q, 4.65 to
       5.36) and the layout fault, which LVS catches.
     - signoff run on signoff/core.toml
   * - D1
     - A replica of four F-stage units on four 2 pF units keeps most of its
       fixed capacitance: about 0.54 pF of drain and gate load a cell, so
       about 24% of 8 pF against 7% on a filter node, leaving about 1.7% of
       capacitor-corner error.
     - blocks f0_calibrated at the passive corners
     - Direction changed. The replica must match the filter's fixed
       capacitance per pF of MIM. One cell at four times the tail on four
       units gives about 10%, but moves the pair's inversion level from
       about 0.2 toward 0.7; its gm/I shift over the corners must be shown
       small. Chosen by runs.
     - f0_calibrated at five corners; replica bench
   * - D2
     - Recentring alone cannot give 8 codes at both ends. f0 goes as the
       tail current to the power 0.88 at ff_cold, so ff_cold to ss_hot needs
       1.84 in current, while codes 8 to 55 with N0 near 55 span only 1.74.
     - blocks function_corners margin
     - Direction changed. N0 near 47 with the unit about 1% larger (codes 8
       to 55 span 1.86). A seventh bit would take the search to 89 clocks.
       Runs then set N0 to 43 with a unit 12% larger (codes 8 to 55 span
       1.92), since the landings needed about 1.77.
     - function_corners; cal at five corners
   * - D3
     - The mirror product first lacked a factor of 4 (the pair carries root 2
       of A_VT, and both gates sit on the node): at 180 nA, 1% costs about
       4.7 degrees on a PMOS mirror and 14.6 on an NMOS one. Degenerating the
       NMOS mirror to 1% needs about 0.5 to 0.6 V of IR, which a drain at vcm
       (0.54 V at 1.08 V) cannot give.
     - blocks the 1% goal
     - Direction changed. The 1.5% aim with 0.1 to 0.2 V of IR (1 + gm R
       near 5); the 1% goal only with the NMOS mirror off the f0 path.
       Headroom is checked at ss_cold with wcs rppd at the highest landed
       code.
     - f0_calibrated_mismatch; headroom run at ss_cold
   * - D4
     - A degenerated mirror's extra lag is R times the gate's oxide
       capacitance, so it tracks the series lead over codes but not over
       corners: oxide moves about 4% and MIM about 10%, so about 15% of the
       cancelled lag stays (0.5 degrees at ff for 3.2 degrees cancelled,
       about +3% in Q).
     - loses Q margin
     - Direction changed. The cancelled lag is kept near 2 degrees or less,
       the lead is sized from the gate-to-bulk capacitance, and 15% of it
       is counted in the Q budget.
     - q_untrimmed and bp_gain at five corners

Review of the redesign
----------------------

The one-output S stage, the ramp sense, the longer warm-up and the drawn core
were reviewed together, on the working tree before the hold node's wiring was
changed. Cases E1 to E7 come from that review. Each was shown with runs of
the benches or scratch decks on the extracted core, or by hand where the
case says so.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - In the drawn core the replica's hold node n coupled 7.8 fF to
       rep_run and 6.2 fF net to the switch controls, on about 1 pF. n
       jumped 7.2 mV at release at tt (8.8 mV at ff_hot, 5.9 mV at
       ss_cold) against the 15 mV step, so the ramp halved and the search
       ended at code 63 with fail at every corner.
     - blocks f0 rows and function
     - Fixed. n is wired on the lowest track of each channel with a vss
       track beside it, its trunk 3 um from any other, and the hold
       capacitor reaches the switches on a short TopMetal1 line. Its
       largest couplings to switching nets are now 1.50 fF (rep_run) and
       1.35 fF (the dummy switch's own inverted gate, which moves the other
       way), and the cal bench lands inside 95 to 105 kHz at every corner.
     - f0_calibrated and function rows at five corners (cal, extracted core)
   * - E2
     - The S output has one Vgs of headroom: x, sn and the cascode's gate
       all sit at vcm. At ff_hot, code 26, VDTA3's x cascode has 29.5 mV
       across it. At ff, 1.32 V, 70 C with wcs passives the bp bench on the
       extracted core gives Q 4.14 to 4.20, against 4.34 to 4.59 before the
       redesign. With the mirrors' Q sigma of 0.094, about 7% of parts
       would read Q under 4 there (hand).
     - margin of q_untrimmed
     - Open. Input devices of 1u/3u or 1u/4u in place of 2u/1u were tried
       in scratch copies of the bp deck (schematic) and rejected. The
       cascode's Vds is its own Vgs, because its gate and x both sit at
       vcm, so it stays at 30.4 mV (ff_hot, code 26) and the 35 to 41 mV
       that the stack gains at 39 nA all lands on the input device. The
       full-tail pairs move toward moderate inversion (gm/I 23.3 to 15.6 /V
       at ff_hot), so Q falls to 3.46 to 4.08 (1u/3u) and 3.36 to 3.93
       (1u/4u) at tt, ss_cold, ff_hot and that crossing, against 4.03 to
       4.87, and f0 at a fixed code by 21 to 34%. Narrower cascodes
       (6u/1.5u to 1.5u/1.5u) gain headroom but lose Q the same way. A fix
       must raise the cascode's own Vds without moving the pairs' gm/I, and
       none has been found yet.
     - q_untrimmed (bp, five corners); bp at that crossing
   * - E3
     - The ramp sense refers the comparator's offset to z through a gain of
       about 0.5 (0.495 to 0.511 over the corners), so its 0.71 mV sigma
       becomes 1.4 mV at z, 0.58 to 0.64% of f0 against 0.31% before. With
       the other groups of the split this gives about 1.5% sigma (hand).
     - margin of f0_calibrated_mismatch
     - Fixed in part. The sampling capacitors are gone, and the gain is
       0.655 to 0.678, but the comparator's offset at z stayed at 2.3 mV
       sigma, because most of it comes from the latch devices, whose offset
       grows with the inputs' level. t_thr now sets only that level and
       moved from unit 443 to 340, which takes the offset at z to 1.5 mV
       (scratch deck, 12 samples, design notes). A larger latch is the next
       lever. With Ct centred again on the drawn core and ramp sense
       (8.29u), twelve samples give 95.84 to 101.56 kHz, sigma 1.52 kHz.
     - f0_calibrated_mismatch (12 samples); strongarm bench
   * - E4
     - The search uses 80 of the 80 allowed cycles. On silicon a reset
       release inside the first flip-flop's recovery window (0.05 to 0.4 ns)
       misses an edge, and done comes at edge 81 (hand). No test can show
       it, because the SystemVerilog has no recovery timing.
     - margin of cal_cycles
     - Fixed. The string's taps and the climb of z from near vss, not the
       replica's tail, were the slow parts (design notes). The string's
       units are now 3u wide, and the logic precharges z in the third clock
       after rep_on, so a warm-up of eight clocks (START = 4) leaves the
       first ramp within 0.10% of a settled one at ss_hot and 0.07% at
       ss_cold. Done comes 78 clocks after release.
     - cal_cycles at five corners (78 cycles at each)
   * - E5
     - The replica has no S stage, so it cannot see the S mirror's gain.
       The diode MPS3 sits at Vsd = Vsg, 0.387 V at ff_hot against MPX at
       0.659 V, and 0.511 V against 0.540 V at ss_cold. With an Early
       voltage of 20 to 40 V (assumed) the calibrated f0 moves 0.6 to 1.2%
       between those corners (hand).
     - margin of f0_calibrated
     - Open. The calibrated f0 is within 98.3 to 101.2 kHz at the five
       corners. A replica S stage with its x tied to z, or a cascoded
       mirror, would remove this term.
     - f0_calibrated at five corners
   * - E6
     - Three benches no longer test what the product does. The replica and
       stab benches run the schematic replica (ramp ratio 15.70 at code 24
       against 7.86 on the extraction before E1's fix), the strongarm bench
       judges the comparator from the string's taps and not through the
       ramp sense, and the ramp sense is not drawn, so a 10 fF difference
       between inp and inn would move f0 by about 1% (hand).
     - coverage
     - Fixed. The replica bench runs the replica inside the
       extracted core, with the filter idle on its held tails and with the
       ramp sense and StrongARM of poltune_ana. Its ramp ratio at code 24
       is 15.65 at tt, 14.72 at ss_cold and 15.74 at ff_hot, 3.8 to 4.3%
       below the schematic replica, and with the strongarm bench's flip
       level it gives the cal bench's landed codes within one (hand). The
       stab bench opens both loops in a copy of the extracted core's netlist
       and reads the replica loop at the hold node: 68.4 to 71.9 degrees
       (out loop) and 84.3 to 86.7 degrees (replica loop) over the five
       corners. The strongarm bench runs the calibration's sequence through
       the ramp sense. The comparator flips at a rise of z of 0.2068 to
       0.2071 vdd, within 0.07 mV of the rise at which inp meets inn, with a
       sense gain of 0.498 to 0.511. The ramp sense is now drawn
       (layout/ramp_sense.tcl) as a mirror image about its centre, and every
       bench that holds it runs its extracted netlist. inp carries 14.54 fF
       of wiring and inn 14.56 fF. Through the extracted ramp sense the
       comparator flips at 0.2078 vdd against 0.2069 vdd, with a sense gain
       of 0.5055 (strongarm bench, tt). The cal bench then lands tt on code
       29 (101.84 kHz, as before) and ff_hot on code 29 (104.85 kHz, one
       code and 1.2% above the schematic ramp sense).
     - replica and strongarm benches (tt, ss_cold, ff_hot) and stab (five
       corners), all on the extracted core where they hold it; stability;
       cal; DRC and LVS of the ramp sense
   * - E7
     - In weak inversion the input pairs' gm is It/(n UT), so a Vt gradient
       across the common-centroid row does not move the replica's gm against
       the filter's. That match rests on the tails (gmdac) and the mirrors.
     - cosmetic
     - Accepted. The row serves the pairs' offsets and the layout rule of
       the specification; the design notes say what the calibration's
       tracking rests on.
     - none
   * - E8
     - rst_n released 8.3 us after a supply ramp lands far high at every
       corner, since the DAC's bias lines are still settling.
     - blocks f0_calibrated
     - The Ports section asks for a 100 us wait before the release.
     - powerup_code (cal, ss_cold)

Design review
=============

The plan was reviewed before circuit work (D0 to D8), and the project's own second review added R1 to R4. The VCO was then revised to replica-feedback bias, and a reviewer with only the specification, the revised plan and the first cut's figures added R5 to R9. The calibration logic's own review added C1 to C9 (last table). The transistor design departed from that plan in five points (a full-current replica, tail cascodes behind the drawn DAC with IV lifted over the unit gates, the pumps held on their dummies while EN is low, the quantizer's local tail reference, and the V-to-I's gain set against the measured VCO). A reviewer who had only the specification and a description of those changes worked cases through them by hand and found V1 to V9. The built single-ended converter was then reviewed again (N1 to N6 and M1 to M4, last table), and each finding's repair is shown by the run that covers it.

The table keeps the case, its severity, the fix, the test or run that covers it, and what that run showed. Figures are from ``signoff sim`` design runs unless the row says otherwise; the datasheet has the sign-off run's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - D0
     - The loop without feed-forward needs 10 ns or more of phase span for the 1 MHz, 100 mV sine, the whole window.
     - blocks a row
     - IFF, the input fed forward into the second integrator, at 2 I2 KV / fCLK per volt (0.57 of the V-to-I's output change at 250 MHz/V).
     - adc_sine at every corner, no_slip_mismatch, lag margin rows
     - Run (design runs on the replica-biased VCO, schematic): 0 slips at tt, ss_cold and ff_hot, lag 2.2 to 8.2 ns at tt. The sign-off run on the extracted VCO is recorded in the datasheet.
   * - D1
     - A pfet_01v8 fold diode leaves the V-to-I's drain below its source at ss_cold.
     - blocks a row
     - lvt folds and loads, lvt input pair, tails from a local replica.
     - headroom row (v2i_dc); vco_headroom (review, schematic) for the summing master and base current
     - Run: 125 mV at tt, 75 mV at ss_cold, 173 mV at ff_hot (v2i_dc, design runs), at least 89 mV at every crossing. The VCO side keeps 126 mV at ss_cold (vco_headroom, schematic, before IV was lifted by 0.15 V; the base-current copies had 299 mV).
   * - D2
     - Thermal and flicker noise of the input-to-tail path limit SNDR to 49 to 55 dB.
     - blocks a row
     - Few devices in the path, long and degenerated.
     - noise_path and resistor_noise row
     - Run (make review-r5): -64.6 dBc at tt and -64.4 dBc at ff_hot against the -71 dBc budget, 41.8 uV rms input-referred. Open (pending, path_noise).
   * - D3
     - DC terms (trim residual, DC current into VINT, CP1 ratio) move the lock point until the loop slips.
     - blocks a row
     - IFF from matched copies, DC error within 0.5 uA, CP1 ratio within 2%.
     - cp_dc; adc_sine at ff_hot one code above and below the search (make review-d3); no_slip_mismatch
     - cp_dc: CP1 ratio 1.127 to 1.134 and DC error within 0.06 uA over every corner and crossing. Run D3 (below): 0 slips one code either side at ff_hot, with at least 0.51 ns to either edge. Closed.
   * - D4
     - With EN low nothing held VINT, and the detector could start in the wrong polarity.
     - blocks a row
     - EN clamps VINT to VREF and holds both pumps on their dummies, and the CLK/2 toggle is released by the first divider edge.
     - divider_tb; adc_sine with EN at four clock phases (make review-d4); model start-up from both rails
     - divider_tb: 0 failures at every corner and crossing. Run D4 (below): 0 slips at all four phases. Model (model bench design runs): from VREF the last slip is in period 5 at tt; from either rail over eight start phases 6 slips after cycle 30 at tt (last in period 34) and none at ss_cold or ff_hot. The rail case is open (pending, model_startup); the converter starts from VREF because EN clamps VINT.
   * - D5
     - A corner that trims to a low code meets a large step.
     - blocks a row
     - Count both CKV edges; centre the untrimmed ring near 225 MHz at tt.
     - trim (prints the code, the local step and the span); cal_bench case
     - Run (sign-off run of c2c40db, extracted VCO): trim finds codes 18, 15 and 14 at tt, ss_cold and ff_hot with local steps of 3.21, 3.40 and 3.16%, and codes 16 to 21 with steps of 3.10 to 3.48% in the eight mismatch samples. With VSW from an NMOS's VGS and a resistor ratio, every crossing lands at code 13 or above, with steps of 2.2 to 3.8% (trim_corners and doc/crossings.md, design runs, extracted VCO). cal_bench, on the code sweep of the extracted VCO: the ff_hot curve moved half a step up and down still gives its best code, 0.40% and 0.39% off.
   * - D6
     - A 9-bit Gray counter at 500 MHz misses timing in the slow library.
     - blocks a row
     - Binary counters with registered Gray copies, CKV at 400 MHz.
     - cal_flow; cal_bench
     - Run: cal_flow (design run) routes the logic with setup slack 0.199 ns and 1.794 ns and hold slack 0.399 ns and 0.161 ns at the slow and fast libraries with the 5% derate, 0 routing and antenna violations. The binary CKV counters are split into two 5-bit halves with a registered carry, and the platform's full-adder map is not used, because with it the counter missed 400 MHz in the slow library by 0.35 ns before wiring. cal_bench finds no trial above 400 MHz. Closed.
   * - D7
     - density_error is a count identity, so a slip or a dead V-to-I passes 0.02.
     - minor
     - A window with a slip has no density, the slip count adds divider cycles whose VCO count is not 2 + DOUT, and the input's gain is checked.
     - tests/test_measure.py
     - Run, all pass.
   * - D8
     - Converter runs of 9 CPU minutes break the CI budget.
     - erodes margin
     - Measure one converter run and make the deck leaner if needed.
     - CPU time of each bench, recorded in the datasheet
     - Run: a converter run on the extracted VCO takes about ten CPU minutes with the KLU solver, over the 4 minutes that the plan allows (datasheet, doc/failures.md). Open (pending, converter_run_time).
   * - R1
     - A code found at start-up stops being valid as the die warms.
     - blocks a row
     - adc_drift finds its code at 27 C and converts at 47 C; the calibration logic must raise a recalibration request.
     - no_slip_warm row; cal_bench drift cases
     - Run: no_slip_warm holds at tt (0.15 ns from the edge). The calibration logic's check, with the input held, raises recal for a drift of 0.7 of a step and not for 0.3 (cal_bench, fixed seeds). 0.7 of a step is about one count above the threshold, so a 40-seed scratch sweep missed it in 31 of 200 runs, and 0.8 of a step raised it in all (C1, C2).
   * - R2
     - No row holds the input's gain or polarity.
     - blocks a row
     - adc_gain at -50, 0 and +50 mV after the trim search, held to 225 to 275 MHz/V.
     - input_gain row; tuning bench's KV; the model bench's model_slope row
     - Run: about 250, 215 and 234 MHz/V at tt, ss_cold and ff_hot (adc_gain and tuning, design runs). The model bench reads 249.0, 219.1 and 237.9 MHz/V from its own tuning points (-0.4, -12.4 and -4.8%). ss_cold misses both rows (pending).
   * - R3
     - The IREF diode's noise reaches all of I_M.
     - blocks a row
     - IREF master at about 20 times the first cut's gate area; noise_path prints its share.
     - noise_path
     - Run: its flicker fell from 21.9 to 5.9 uV, but its thermal share is -68.6 dBc at tt (pending, path_noise).
   * - R4
     - Ring phase noise from a power-and-swing formula hides flicker.
     - blocks a row
     - The model takes ring phase noise from .noise of a stage and the replica.
     - model
     - Run (model bench design runs): L(1 MHz) of -91.9, -90.6 and -91.2 dBc/Hz at tt, ss_cold and ff_hot from .noise, against -110.1 to -109.8 dBc/Hz from the power-and-swing formula. Most of it is VBP's flicker, which moves the swing of every stage. Alone it leaves 58.0, 55.7 and 57.2 dB of SNDR at 100 mV, against the -75 dBc budget (doc/error_budget.md). Open (pending, sndr).
   * - R5
     - With f proportional to I, a noise current at the summing node is referred through 100 uA/V, 7.6 dB worse.
     - blocks a row
     - I_M = 150 uA, IOP the difference of both sides, the IREF master enlarged.
     - noise_path at tt and ff_hot (make review-r5); model
     - Run: -64.6 / -64.4 dBc. Gm ended at 104 uA/V, because the drawn VCO's slope is f0/(I_M - I0) with I0 near 25% of I_M. The model bench's own .noise of the path leaves 64.6, 65.3 and 64.5 dB of SNDR at 100 mV at tt, ss_cold and ff_hot. Open (pending, path_noise).
   * - R6
     - f0 follows 1/(R C); the passive crossings need codes 9 and 31.
     - blocks a row at a crossing
     - Centre at 225 MHz at code 16; a fine trim of VSW if centre_trimmed misses at a crossing.
     - trim at every corner and at the crossings (make crossings)
     - Run: the held-swing ring spreads less than planned at the CI corners (230.3, 260.5 and 268.7 MHz at code 16 at tt, ss_cold and ff_hot, vco_start, and a span from code 0 to 31 of 110.5 to 344.0, 112.1 to 369.8 and 152.1 to 382.3 MHz, trim, both in the sign-off run of c2c40db on the extracted VCO) but far more at the passive crossings (395.3 and 181.9 MHz, make crossings on a25081f, extracted). ff with passives high and hot misses by 5.7% at code 31 (pending, crossing_passives). The fine trim is not built.
   * - R7
     - At VSW = 0.45 V the diode half stays off at ss_cold.
     - blocks a row
     - VSW about 0.75 V, diode half small.
     - replica_dc at ss_cold and ff_hot (make review-r7); tuning rows
     - Run (schematic): both halves conduct, the diode half carrying 15.8% at ss_cold and 37.5% at ff_hot, VSW 0.785 and 0.666 V. The HD2 target is met at tt and ff_hot and missed at ss_cold (-39 dBc, pending).
   * - R8
     - A 22% CP1 excess leaves 0.25 ns at the upper edge; KV moves 15% with the resistor corner.
     - erodes margin
     - CP1 excess 13%; lag margin rows at 0.3 ns.
     - lag_low_margin and lag_high_margin rows
     - Run: CP1 ratio 1.130 at tt; margins of 1.2 ns or more at every corner in the design runs (datasheet has the sign-off run).
   * - R9
     - Budget figures inconsistent in the plan.
     - minor
     - Figures corrected.
     - none needed
     - No run needed.
   * - V1
     - A tail cascode makes f = a (I - I0) steeper per code, so the step at ff_hot codes near 12 gives a 2.4 to 2.6% worst-case residual.
     - blocks a row (worst case)
     - Fine trim of VSW, or measure.
     - trim at every corner with mismatch
     - Run: trimmed error within -1.5% to +1.4% over 8 samples at tt and at ff_hot, local step 2.9 to 3.6% (design runs, extracted). The worst-case sum is not met with margin; the fine trim is not built.
   * - V2
     - The resistor that lifts IV by 0.15 V may push the PMOS sources feeding IV out of saturation at ss_cold.
     - blocks a row if so
     - A separate cascode bias.
     - v2i_dc at ss_cold and the crossings; vco_headroom
     - Run: the least V-to-I margin is 75 mV at ss_cold (XMT1, not a PMOS feeding IV); XMOP keeps over 300 mV. The case does not occur.
   * - V3
     - Gm cut to 104 uA/V and the unit degeneration to 0.12 V raise the path noise against the signal.
     - erodes margin
     - Gm at 150 uA/V with I_M raised, or more degeneration.
     - noise_path; model
     - Run: the path reads -64.6 dBc. Confirmed; open (pending, path_noise).
   * - V4
     - The cascode drain's capacitance on each common source could leave ss_cold short of 250 MHz.
     - blocks a row if so
     - Smaller cascode, or re-centre.
     - trim on the extracted VCO
     - Run: code 16 at 230.3, 260.5 and 268.7 MHz and code 31 at 344.0 MHz or more at tt, ss_cold and ff_hot (sign-off run of c2c40db, extracted). The case does not occur at the CI corners; it does at the high-passive crossings (R6).
   * - V5
     - The cascode's VDS falls to about 80 mV at the slow, high-R crossing.
     - erodes margin
     - A separate cascode bias.
     - vco_loop, trim at the crossings
     - Run (make crossings on a25081f, extracted): the ss crossings trim within 1.3% with stage gains of 4.2 to 5.4. The cascode's VDS was not probed directly.
   * - V6
     - At EN the cascode drains step and kick IV and the unit gates by about 22 mV.
     - erodes margin
     - Dump into a node held near the common source, or a separate bias.
     - vco_start on the extracted VCO
     - Run: start-up 6.2, 6.1 and 9.0 ns at tt, ss_cold and ff_hot (vco.toml, extracted), 15.8 ns at the worst crossing.
   * - V7
     - IFF is not held while EN is low, so VREF follows the input by about 1.5 mV per mV.
     - minor
     - Steer IFF to a dummy while EN is low.
     - adc_dc at both inputs
     - Confirmed in a scratch operating point (VREF 0.973 V at +50 mV, 0.9 V nominal). Not mended; the loop settles within the 50 cycles before the judged window.
   * - V8
     - At 6 CPU minutes a converter run the CI time approaches 30 minutes.
     - erodes margin
     - Pass the code into the decks, or cut runs.
     - CI time
     - Confirmed and worse on the extracted VCO: a converter run takes about ten CPU minutes with the KLU solver, and the whole CI run took 34 min 36 s (commit c2c40db) and 30 min 12 s (commit 7a2a6ca) on eight cores, and 90 min 0 s (commit 2391dd2) on a slower eight-core machine (doc/failures.md, Converter runs on the extracted VCO). Open (pending, converter_run_time and ci_time).
   * - V9
     - At KV 270 MHz/V full scale shrinks below 200 mV.
     - minor
     - Restate full scale.
     - adc_gain
     - Gm was lowered; KV is about 250 MHz/V at tt and lower at the corners, so full scale holds.

Review runs
-----------

These are make targets outside CI (review/review.toml). Their results:

- D3 (``make review-d3``, schematic blocks around the extracted VCO, circuits of 040c70c): at ff_hot the search chose code 14 (252.85 MHz). Converting at code 13 gave 0 slips and lag margins of 2.19 ns to the low edge and 0.77 ns to the high edge; at code 15 it gave 0 slips, 0.51 ns and 2.95 ns. One code either side of the search's result keeps the loop locked with more than the 0.3 ns that the margin rows ask at the searched code. An earlier attempt stopped in the deck, because the converter fixture's save list left out the node that carries the offset; the deck now saves it. A run on the layout before the CKV buffer's tail was shortened left only 0.29 ns at code 15.
- D4 (``make review-d4``, schematic blocks around the extracted VCO, circuits of 040c70c): at tt with EN at 11, 13.5, 16 and 18.5 ns (0, 2.5, 5 and 7.5 ns after the clock edge at 11 ns) every run gave 0 slips; the least margins were 0.87 ns to the low edge (EN on the edge) and 1.58 ns to the high edge (7.5 ns after it). Two earlier attempts failed through bench faults (doc/failures.md, EN phase run read the start-up as the centre, and the same save-list fault as D3).
- R5 (``make review-r5``): noise_path reads 41.8 uV rms and -64.6 dBc at tt, 42.5 uV rms and -64.4 dBc at ff_hot; the IREF master's share is -68.6 and -68.4 dBc.
- R7 (``make review-r7``, schematic): the replica's diode half carries 14.3 uA of 90.9 uA (15.8%) at ss_cold and 35.6 uA of 94.8 uA (37.5%) at ff_hot; the replica's low level sits 1.9 mV below and 12.3 mV above VL.

Review of the calibration logic
-------------------------------

The calibration logic is a new block with ports of its own, so it had the same review as the plan. A reviewer who had only the specification and a description of the logic (its ports, search, settling, monitor and flow constraints) worked cases through it, with a scratch counter of its own routed through the stock flow. The findings and what covers them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - C1
     - After done the monitor counted while the converter converted, so +20 mV of DC input (+10 counts) raised recal with no drift, and an input could hide a real drift.
     - blocks a row
     - The free-running monitor is gone. A rising edge of the new input check raises hold_input, waits for settling, counts one window at the held code and compares.
     - cal_bench: checks without drift, with 0.3 and with 0.7 of a step
     - Mended. cal_bench: no request without drift or at 0.3 of a step, a request at 0.7.
   * - C2
     - The threshold was taken from the chosen code's own count, so the error could reach a whole step before a request.
     - erodes margin
     - recal when the check's count is more than half the step plus 1 count from 500.
     - cal_bench drift cases
     - Mended. The first threshold, half the step plus 2 counts, left about one count of margin at 0.7 of a step (R1), and on the curves of the current VCO (make curves, 72d809a) it missed a 0.7 step drift on ff_hot's curve moved up half a step, where the step is 15 counts. With 1 count cal_bench passes every case, including no request at 0.3 of a step.
   * - C3
     - Half a 3.2 to 3.4% step plus the count's error leaves about 0.1% of the 2% limit for the extracted VCO's departure from the curve, and a mismatched MSB carry at ss_cold's code 15 could exceed it.
     - erodes margin
     - A smaller step, or the fine trim of VSW (R6).
     - trim with eight mismatch samples on the extracted VCO; cal_bench on the curves of make curves
     - Confirmed as a margin, not a miss: centre_trimmed reads -1.51 / +0.90 / +1.17% and -1.17 to +1.55% over the samples (sign-off run of c2c40db). The step is the DAC's (D5, V1); not mended.
   * - C4
     - The reviewer's own routed counter missed 400 MHz in the slow library by 0.71 ns.
     - blocks a row if so
     - Count on CKV/2 toggles, or pipeline the counter.
     - cal_flow
     - The project's counter (halves with a registered carry, Gray of the next value, no full-adder map) routes with 0.199 ns of setup slack at the slow library (cal_flow design run). Closed, with a thin margin.
   * - C5
     - A dead CKV counts 0, every trial is kept and done rises at code 31 with no warning.
     - minor
     - A failure flag on an implausible final count.
     - none
     - Not mended; the start-up row (vco_start) covers a ring that does not start.
   * - C6
     - A start held high recalibrated every 685 cycles.
     - minor
     - start and check act on their rising edges.
     - cal_bench: start held for 2000 cycles
     - Mended. cal_bench: start held for 2000 cycles and check for 500 give one action each.
   * - C7
     - The neighbour's trial repeats the last rejected trial, one window more than needed.
     - minor
     - Keep the last rejected count.
     - none
     - Not mended; it costs 114 cycles once at start-up.
   * - C8
     - When the lower code was kept after measuring the upper, trim stepped back on the cycle that done rose.
     - minor
     - Wait the settling time after the final code before done.
     - cal_bench: trim stable for 13 cycles before done
     - Mended. A calibration that keeps the lower code takes 699 cycles, otherwise 686.
   * - C9
     - The asynchronous clock groups leave the Gray bits' skew unbounded.
     - minor
     - A max-delay on the Gray paths instead of the groups.
     - none
     - Not mended; the block is 164.5 um across and the skew budget is a whole CKV period (2.5 ns).

Review of the built single-ended converter
------------------------------------------

Two reviewers read the single-ended converter's netlists, benches, model and measurement code after its sign-off at three corners, one working device cases by hand from the kit's models and the other re-running the model's pure-Python part. N1 to N6 are their circuit and bench findings and M1 to M4 their model findings. Figures below come from the sign-off run of 05f8a5f on a clean clone (schematic blocks around the extracted VCO core) unless the row names a design run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - N1
     - The CKV buffer's tail, an NB-density sink, kept about 0.15 V at ss_cold, below its saturation voltage, so its current moved at twice the ring frequency.
     - erodes margin
     - The tail copies the summing master (its density and 0.11 V of degeneration need about 0.25 V) instead of NB.
     - vco_headroom, buffer tail group, at every corner with the ring running
     - Mended. With the ring running, the buffer tail keeps at least 255 mV at tt, 129 mV at ss_cold and 499 mV at ff_hot, each least at code 0 (vco_headroom, VCO schematic). The tail copies the master's density after the 10% narrowing too.
   * - N2
     - cp_dc drove the pump's IFF inputs from ideal sources, so the DC error into VINT was never measured at the working point.
     - rule broken
     - cp_dc is fed by the real V-to-I at 0 and +/-200 mV, with no ideal source between the blocks, and the project's row pump_dc_error holds the error within +/-0.5 uA.
     - cp_dc and pump_dc_error at every corner
     - Mended. The DC error into VINT reads +0.066, +0.224 and -0.079 uA at tt, ss_cold and ff_hot, the larger of zero and full-scale input, with the CP1 ratio at 1.130, 1.134 and 1.127.
   * - N3
     - The headroom row covered 16 V-to-I devices with EN low, and the VCO's tail cascodes, DAC units, buffer tail and swing amplifier were never probed.
     - verification gap
     - A command bench with EN high and the ring running, at the searched code and codes 0 and 31, prints the least VDS - VDSAT over two ring periods for each device group of the VCO's current chain, and the row ring_headroom judges them.
     - vco_headroom and ring_headroom at every corner
     - Bench in CI; the row misses at every corner (pending, ring_headroom). The swing amplifier's PMOS tail reads -246.5, -245.8 and -249.1 mV, in triode, because its pair's inputs sit at VL, 0.75 V below VDDA. Every other group keeps at least 64 mV, the least being the DAC's bits at code 31 at ff_hot, except the amplifier pair's output device, which keeps only 18 mV at ff_hot code 0. Three recorded sizings of the amplifier (doc/failures.md) fit tt and ss_cold but not ff_hot, and the one tried in the drawn core lengthened the layout's rails until CKV coupled onto the buffer's tail, so it was reverted. An NMOS-input amplifier is the fix and goes into the pair's VCO.
   * - N4
     - Gate area in the V-to-I's folds and NMOS turn-around put poles near the 1 MHz test tone, on one path only, so IOP and IFF differed at the tone.
     - erodes margin
     - The turn-around at a sixteenth of its gate area (same W/L), and an AC bench of IOP and IFF from 10 kHz to 10 MHz with the rows iff_match_100k, iff_phase_100k and iff_phase_1m.
     - v2i_ac at every corner; noise_path rechecked
     - Mended. IFF and IOP agree within 0.0015% and 0.19 deg at 100 kHz and within 2.12 deg at 1 MHz at every corner, where IOP lags the input by 23.3 deg at tt. noise_path still reads -64.55 dBc at tt (pending, path_noise).
   * - N5
     - The replica loop's phase margin and the stage gain were shown at code 16 only.
     - erodes margin
     - vco_loop runs the searched code and codes 0 and 31 through the trim sources, and the rows judge the least figure.
     - vco_loop, vco_stability and stage_gain at every corner
     - Mended. The least phase margin over the three codes is 54.0, 50.0 and 59.8 deg (code 31 at every corner) and the least stage gain 5.20, 5.52 and 3.84. At ff_hot code 0 the loop's DC gain falls to 13.7 dB with 79.3 deg of margin.
   * - N6
     - Several resistor comments stated values that the kit does not give, and the buffer's AC-coupling corner was questioned.
     - minor
     - Comments give the kit's values.
     - none needed
     - Mended in circuits/. The kit's AC run puts the coupling corner at 174 MHz at tt and 155 MHz at ss_cold (XRF 100.5 kOhm, XCC 102 fF, inverter gain 12, design run of 088696a), as the comment already said, so the 100 MHz of the finding was not reproduced.
   * - M1
     - The ring-noise estimate took VBP's noise with the path's noise on IV, and the documented VBP figure explained only part of the ring term.
     - erodes margin
     - The swing noise is summed from .noise's per-device contributions of the real circuit, split into the replica loop's own sources and the shared ones (IREF and NB, VL, the base-current diode, the amplifier's tail reference), and the model prints the ring term alone with each part.
     - the model bench at every corner
     - Mended. At 1 MHz the stage's own devices carry 26.6, 47.0 and 22.9% of the ring's noise at tt, ss_cold and ff_hot, the replica's loads and amplifier 41.6, 34.0 and 43.8%, and the shared sources 31.8, 18.9 and 33.4%, mostly VL's reference. The ring term alone gives 58.1, 56.1 and 57.1 dB, 67.3, 67.1 and 65.9 dB with only the shared sources and 58.6, 56.5 and 57.8 dB with only the rest (doc/error_budget.md).
   * - M2
     - One seed and one record leave about +/-0.6 dB of scatter on a flicker-dominated term.
     - minor
     - Margin kept in the SNDR budget; the seed stays fixed.
     - none needed
     - Not mended; the rows read one fixed seed.
   * - M3
     - The quantizer-offset deck drove VREF through 1 kOhm and 1 pF, where the real node is about 22 kOhm and 2 pF.
     - minor
     - VREF comes from the charge pump's own divider and capacitor, and VINT ramps by 1 mV a clock period through it.
     - the model bench
     - Mended. VREF reaches the quantizer only through the pump's divider and capacitor, and the deck waits at VDDA/2 while EN clamps VINT to VREF, since a first version pulled VREF down and stopped on a mismatch sample (doc/failures.md). The offset reads -0.42, -0.36 and -0.31 mV.
   * - M4
     - The peak formula (SNR + abs(HD2))/2 - 3 dB leaves HD3 out.
     - minor
     - The model prints HD3's SNDR alone beside the other terms, and the error budget carries it.
     - the model's printed terms
     - Mended. HD3 alone gives 61.1, 69.7 and 66.6 dB at 100 mV, below HD2's 53.8, 36.7 and 56.0 dB at every corner.

Review of the repairs
---------------------

The repairs above changed the CKV buffer's bias (its tail copies the summing master), drew the DAC's fixed parts and the master as wide devices 10% narrow, and moved the logic's drift check to half a step plus 1 count. A reviewer who had only the specification and a description of those three changes worked cases through them by hand, without simulation. Its findings and what covers them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - Q1
     - The check's count of both CKV edges can differ by 2 counts between two windows at one frequency when CKV's duty is not 50%, so with the held code's residual near half a step (for example 253.5 MHz held with a 13-count step) a check with no drift can raise recal.
     - erodes margin
     - Half a step plus 2 counts, or a rounded-up half step plus 2.
     - cal_bench with a 45/55 CKV duty and the held code near half a step
     - Not mended. At 2 counts a 0.7 step drift went undetected on the current curves (doc/failures.md), which leaves the centre beyond 2%, while a false request costs one calibration of 686 cycles. cal_bench's CKV has a 50% duty, so the case is not tested yet.
   * - Q2
     - A check that fires again after a new calibration could loop for ever.
     - blocks a row if so
     - A retry limit and a failure flag.
     - none
     - Not applicable. recal is a flag held until the next start, and the logic never starts a calibration by itself.
   * - Q3
     - A 9-bit counter wraps at the search's fast codes (code 24 near 290 MHz at tt reads 578).
     - blocks a row if so
     - 10-bit counters.
     - cal_bench
     - Covered. Each edge counter has 10 bits (D6).
   * - Q4
     - The counter's timing must close at the fastest code the search visits, not at 250 MHz.
     - erodes margin
     - Constrain CKV at the highest visited frequency.
     - cal_flow
     - Covered. CKV is constrained at 400 MHz in the slow and fast libraries with a 5% derate (0.121 ns of setup slack at the slow library).
   * - Q5
     - Counts taken right after enable or a code change read the ring before it settles.
     - blocks a row if so
     - A settling gap before each window.
     - cal_bench
     - Covered. Every window follows 13 cycles of settling (SETTLE), and the bias chain and replica loop run while EN is low.
   * - Q6
     - The step in frequency (3.0 to 3.2% near the searched codes) is larger than in current (2.56%), so half a step uses most of the 2% limit.
     - erodes margin
     - A unit of about 2% of the centre current, with the fixed part and master rescaled.
     - trim at every corner and on eight mismatch samples
     - Known (C3, D5 and the pair's P4). centre_trimmed reads +1.01 / -0.47 / +1.24% and -1.48 to +1.46% over the samples (sign-off run of e29e1c8). Not mended in this cut.
   * - Q7
     - The narrowing corrects the kit's width binning only in part (a unit copies 4.8%, 8.9% and 0.8% less at tt, ss_cold and ff_hot), and a wide device drawn differently from the schematic would fall in another bin.
     - erodes margin
     - Repeated unit instances, or drawn widths that extract as the schematic's.
     - LVS and the trim bench on the extracted core
     - Covered for the drawing. The extraction holds W = 12.94, 16.31 and 11.25 um as in the schematic and LVS matches. The corner-dependent residual is in the measured step and span at every corner.
   * - Q8
     - The corner that needs the highest code (hot with a low supply, or the passive crossings) was not run with the new DAC.
     - erodes margin
     - Run that crossing.
     - make crossings
     - Covered. trim_corners runs the ten crossings of supply and temperature in CI, and the passive crossings trim within 1.7% (doc/crossings.md).
   * - Q9
     - The buffer's tail follows IV but not the trim code, so its speed margin is smallest at code 31 at ff_hot.
     - erodes margin
     - Size the tail for the top code at ff_hot.
     - trim at ff_hot, which times code 31 through CKV
     - Covered in part. At ss_cold CKV drops edges at code 31 with a clock-buffer input on it, above every code the search visits (run outside CI, datasheet).
   * - Q10
     - The tail carries the input signal, so the buffer's delay moves with it (about -76 dB in band by hand), and the tail's comment gave its current at code 16.
     - minor
     - None needed.
     - none
     - Not mended; the estimate is far below the other terms.
   * - Q11
     - A check holds the input for about 100 cycles after done.
     - minor
     - Benches start after the check.
     - none
     - Not applicable to the converter benches, which search on their own and do not run the logic.
   * - Q12
     - The two codes that bracket the target are not always the last two measured.
     - minor
     - Keep each code's count from the trial that measured it.
     - cal_bench and tests/test_search.py
     - Covered. The logic keeps the chosen code's count from its own trial, and cal_bench checks the chosen code against each curve's best code.

Review of the swing reference
-----------------------------

VSW was then taken from an NMOS's VGS times a resistor ratio instead of R IREF. A reviewer with only the specification and that change to the plan worked cases through it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 24 16 16

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S1
     - ss_hot trimmed 7.15% low at code 31.
     - blocks a row
     - VSW = NMOS VGS times R_a/R_b.
     - trim_corners; tuning; vco_loop at crossings
     - Met within 1.7%. Review found ss_cold HD2, steps (Q6), XMWP headroom, amplifier tail; none mended.

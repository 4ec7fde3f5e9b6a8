Design review
=============

The plan was reviewed before circuit work (D0 to D8), and a second review of the plan and the specification added R1 to R4. Each finding is a case that the reviewers worked by hand or by stepping the loop equation. The table keeps the case, its severity, the fix, the test or run that covers it, and whether that run has been made. Figures are from schematic simulations through ``signoff sim`` unless the row says otherwise.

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
     - IFF, the input fed forward into the second integrator. Its gain is set from the measured KV (0.255 of the V-to-I's swing), because the VCO is not linear in current.
     - adc_sine at every corner, no_slip_mismatch
     - Run at tt: 0 slips, with the lag reaching 9.93 ns. Mismatch sample 4 slips twice at the upper edge, because the tuning curve's curvature moves the lock point (pending). Fails at ss_cold and ff_hot, where the VCO cannot be trimmed to 250 MHz (pending).
   * - D1
     - A pfet_01v8 fold diode leaves the V-to-I's drain below its source at ss_cold.
     - blocks a row
     - lvt folds and loads. The V-to-I's tails copy a local replica with 60 mV of degeneration, and the VCO's base-current devices are W=200.
     - headroom row (v2i_dc, least VDS - VDSAT over -200 to +200 mV, at least 50 mV); input_gain row for KV
     - Run: 182 mV at tt, 61 mV at ss_cold, 201 mV at ff_hot. KV against tt is not within 20% at the corners (176 and 485 MHz/V at codes 31 and 0, adc_gain), because the VCO's centre moves. Open, pending under input_gain.
   * - D2
     - Thermal and flicker noise of the input-to-tail path limit SNDR to 49 to 55 dB.
     - blocks a row
     - Five devices in the path, long and degenerated, I_M = 100 uA.
     - noise_path (.noise of bias, V-to-I, summing master and one tail, 1.5 to 100 kHz) and resistor_noise row
     - Run at tt: 18.5 uV rms, -71.6 dBc against the 100 mV tone. res_high_po noise matches 4kTR (ratio 1.00). The degeneration is 60 to 120 mV in the V-to-I, not 0.3 V, for headroom. ff_hot not run. The model that takes this figure is not built.
   * - D3
     - DC terms (trim residual, DC current into VINT, CP1 ratio) move the lock point until the loop slips.
     - blocks a row
     - IFF from matched copies, DC error within 0.5 uA, CP1 ratio within 2%.
     - cp_dc (pump currents), model window spare, adc_sine at ff_hot one step off, no_slip_mismatch
     - cp_dc at tt (design run): CP1 ratio 1.221, CP2 up and down within 0.01 uA. no_slip_mismatch run at tt. The model and the off-code run are not built.
   * - D4
     - With EN low nothing held VINT, and the detector could start in the wrong polarity.
     - blocks a row
     - EN clamps VINT to VREF, and the CLK/2 toggle is released by the first divider edge.
     - divider_tb; model start-up from both rails; adc_sine with EN at four clock phases
     - divider_tb run at all three corners with 0 failures. The model and the EN-phase runs are not built.
   * - D5
     - At ff_hot the search lands near code 4, where a step is 3.7%.
     - blocks a row
     - Count both CKV edges, and centre the untrimmed tt ring near 235 MHz so that every corner trims to code 12 or more.
     - trim (prints the code and the local step); cal_bench case
     - trim at tt: code 21, step 1.0%, error +0.03%. At ff_hot the ring trims to code 0 with +38% error, a worse form of this case (pending under centre_trimmed).
   * - D6
     - A 9-bit Gray counter at 500 MHz misses timing in the slow library.
     - blocks a row
     - Binary counters with registered Gray copies, CKV at 400 MHz.
     - cal_flow
     - Not run. The calibration logic is not built.
   * - D7
     - density_error is a count identity, so a slip or a dead V-to-I passes 0.02.
     - minor
     - A window with a slip has no density, the slip count adds divider cycles whose VCO count is not 2 + DOUT, and the input's gain is checked.
     - tests/test_measure.py cases: inserted slip, stale modulus, equal ratios at both inputs, missing and truncated waveforms
     - Run, all pass.
   * - D8
     - Converter runs of 9 CPU minutes break the CI budget.
     - erodes margin
     - Measure one converter run first and make the deck leaner if it takes over 6 minutes.
     - CPU time of each bench, recorded in the datasheet
     - Run: in the sign-off run of a clean clone each converter run took 168 to 189 s on one thread, search included, and the whole CI run 8 min 12 s on eight cores (doc/datasheet.md).
   * - R1
     - A code found at start-up stops being valid as the die warms, and the loop slips.
     - blocks a row
     - adc_drift finds its code at 27 C and converts the sine at 47 C. The calibration logic must raise a recalibration request when the count at its code drifts by half a step.
     - no_slip_warm row (adc_drift at tt)
     - Run at tt: 0 slips. The recalibration rule stands in the pending description of the calibration logic.
   * - R2
     - No row holds the input's gain or polarity, so an inverted or half-gain converter passes.
     - blocks a row
     - adc_gain measures the VCO frequency through the whole input path at -50, 0 and +50 mV after the trim search, and the input_gain row holds it to 225 to 275 MHz/V. The density measurement also fails a run whose input does not move the VCO.
     - input_gain row; test_equal_ratios_fail
     - Run at tt: 245 MHz/V. The half-slopes differ by 40%, which points at a large second harmonic in the tuning curve (open, see doc/failures.md). Corners pending.
   * - R3
     - The IREF diode's noise reaches all of I_M and was not counted.
     - blocks a row
     - The noise bench includes the bias block with its real 10 uA source.
     - noise_path
     - Run at tt with the bias block in the deck (18.5 uV rms). The master diode is W=8 L=8, not yet enlarged, since its own share was not separated in this run.
   * - R4
     - Ring phase noise taken from a power-and-swing formula hides flicker in the loads and the VBP replica.
     - blocks a row
     - The model must take ring phase noise from .noise of the ring stage and the replica at several bias points.
     - model
     - Not built. The rule stands in the model's pending description.

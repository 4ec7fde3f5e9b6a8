# wacringadc datasheet

wacringadc is a VCO-based second-order sigma-delta converter on SKY130 for a microcontroller's monitor channel. A three-stage differential ring VCO is the first integrator. A 2/3 divider, whose modulus is the output bit, and an XOR phase detector compare the VCO's phase with the 100 MHz clock, and a charge-pump integrator with a clocked comparator closes the loop. The bitstream density equals fVCO/fCLK - 2, so the input never sees the fed-back bits.

Each figure below is tagged by where it comes from. Transistor figures are ngspice simulations with the kit's models and junction areas. The VCO core is drawn (layout/vco.py) and its figures come from its extracted netlist (capacitance only), while the other blocks are schematics with estimated wire loads. Model figures come from the loop model (wacringadc/model.py) with parameters from the same corner's block runs. Logic figures come from the calibration logic's Icarus testbench and from the stock OpenROAD flow. Unless a figure names another run, transistor, model and logic figures come from the sign-off run of commit e29e1c8 on a clean clone started by .ci/run.

## The design

The input is a degenerated lvt NMOS pair (Rdeg 14.1 kOhm of res_high_po) whose two branches are folded onto lvt PMOS mirrors. IOP, the difference of the two branches, goes into the VCO's summing node, which also takes a 150 uA base current, so the summing node carries I_M = 150 uA at zero input and Gm is about 104 uA/V. Matched copies of the branches (0.57 of each) give IFF, the input fed forward into the integrator.

The ring's tails are the 5-bit trim DAC. Each tail is a fixed part of 23 units' worth plus 1, 2, 4, 8 and 16 switched units of one unit cell (nfet_01v8_lvt W=1.25 L=2 over 46.7 kOhm), mirrored from a master of 58 units' worth, so a step is about 1/39 of the tail and code 16 is mid-scale. The switched units of the four DACs (three stages and the replica) are interleaved in one common-centroid array with a ring of dummies. The fixed parts and the master carry no step, so each is drawn as a few wide devices at the units' current density and degeneration, 10% narrower than their unit count, because the kit bins the lvt device by width and a lone unit copies less than its share of a wide one (doc/failures.md). Each DAC drives its stage through a cascode whose gate is the summing node IV, which sits 0.15 V above the units' gates, so the array's long drain rails stay off the pairs' common source.

The loads are symmetric pfet_01v8_lvt loads: a small diode half and a larger bias device whose gate VBP comes from a replica. The replica is one side of a stage at full current, and a PMOS-input amplifier holds its low level at VL = VDDA - VSW. The swing is therefore held at every current and code, and the frequency follows the tail current. The ring runs about as VSW^-2, so VSW is set by an lvt NMOS's VGS times the ratio of two res_high_po resistors rather than by a resistor alone. It reads about 0.74 V at tt, does not follow the resistor corner, and falls about 0.6 mV/K, which offsets most of the ring's own slowing as it warms. A MIM capacitor across each stage's outputs sets the centre, and a differential-to-CMOS buffer with an AC-coupled, self-biased first inverter drives CKV. EN steers the tails between their pairs and a dump path, so the bias chain and the replica loop run whether EN is high or low.

The divider, phase detector, charge pumps (CP1 charging 1.13 times its discharge, CP2 at 12 uA, a 2 pF MIM integrator) and quantizer (lvt preamp on a local reference, StrongARM latch, buffered output stage) follow the plan. While EN is low both pumps are held on their dummies and VINT is clamped to VREF.

## Operation

| quantity | value |
|---|---|
| clock | 100 MHz from the pin, 100 ps edges |
| VCO centre | 250 MHz after trim, 2.5 times the clock |
| input | differential, 1.0 V common mode, +/-200 mV full scale |
| supplies | VDDA and VDDD at 1.8 V (1.62 to 1.98 V) |
| reference | 10 uA sunk into IREF |
| output | DOUT, one bit a clock period, valid after the clock's rising edge |

IREF alone charges the bias lines through the master's gate load, so the ring starts some time after the supplies and IREF come up and settles later still. In a power-up run with both supplies and the 10 uA into IREF ramped together in 20 ns and EN tied high (the extracted VCO with the schematic bias and V-to-I, code 20 at tt and 19 at ss_cold, a run outside CI on the circuits of this cut), NB reached 90% of its final level 0.57 us after the ramp at tt (0.55 us at ss_cold), CKV's first edge came 0.54 us after it (0.60 us), and the ring stayed within 1% of its final frequency from 1.94 us (2.23 us). The calibration must therefore start, and DOUT be used, no earlier than about 2.5 us after the supplies and IREF are up. A calibration started at once counts a ring that has not started.

The converter finds its trim code at zero input before it converts. In simulation the converter benches make that search themselves on the VCO alone (bias, V-to-I, VCO and divider) before the converter deck runs at the chosen code: successive approximation from code 16, then the nearer of the result and the code above it, at most seven trials, each a transient from its own operating point with the trim sources changed by alter, timed over two periods from the first rise after 16 ns. The calibration logic makes the same choice for the same curve (tests/test_cal.py, tests/test_search.py). The judged window is 200 clock periods after 50 settling periods.

## Ports

| port | direction | use |
|---|---|---|
| VINP, VINN | in | input, through 1 kOhm from the source |
| IREF | in | 10 uA reference current |
| CLK | in | 100 MHz clock |
| EN | in | high to convert; low resets the divider, clamps VINT to VREF, holds the pumps on their dummies and stops the ring |
| TRIM0 to TRIM4 | in | VCO trim code, TRIM0 the least significant bit, 16 mid-scale |
| DOUT | out | bitstream |
| CKV | out | buffered VCO clock, for the calibration counter |
| VDDA, VDDD, VSS | supply | analog and digital supplies, one ground |

## Results

From the sign-off run of commit e29e1c8 on a clean clone (schematic blocks around the extracted VCO core). Rows marked pending stand in signoff/pending with their reasons. The tuning curve and the phase lag in conversion, from the same run, are drawn below (`python3 -m wacringadc.plots` on the run's spec folder generates both PNGs).

| row | figure (tt / ss_cold / ff_hot) | status |
|---|---|---|
| density_tt, density | density error 0.0004, 0.00004 at -50, +50 mV (tt); at most 0.0034 at any corner (adc_dc) | met |
| agreement | model against transistors at -50, +50 mV: 0.0012, 0.0020 / 0.0033, 0.0009 / 0.0034, 0.0005 (adc_dc with the model at the same input) | met |
| no_slip, no_slip_mismatch | 0 slips at every corner and in 4 samples (adc_sine) | met |
| lag margins | low 2.20 / 1.83 / 1.44 ns, high 2.22 / 1.79 / 2.29 ns (adc_sine) | met |
| power | 2.27 mW at tt (adc_sine; 1.84 mW at ss_cold, 2.74 mW at ff_hot) | met |
| centre_trimmed, mismatch | +1.01 / -0.47 / +1.24%, samples -1.48 to +1.46% (trim) | met |
| trim_corners | within -1.24 to +1.45% at the ten crossings (trim) | met |
| startup | 6.47 / 15.46 / 13.10 ns (vco_start) | met |
| vco_stability, stage_gain | 53.9 / 49.6 / 59.7 deg; stage gain 5.27 / 5.91 / 3.84, the least of the searched code and codes 0 and 31 (vco_loop) | met |
| input_gain | 257.4 / 240.7 / 230.8 MHz/V (adc_gain) | met |
| tuning_hd2 | -49.1 / -35.2 / -54.4 dBc (tuning) | pending at tt and ss_cold |
| tuning_hd3 | -60.5 / -65.4 / -65.9 dBc (tuning) | met |
| headroom, resistor_noise | 124.6 / 75.4 / 171.0 mV; 1.00 | met |
| ring_headroom | -243.2 / -232.7 / -249.2 mV, the swing amplifier's tail (vco_headroom, VCO schematic) | pending |
| iff_match_100k, iff_phase_100k, iff_phase_1m | 0.0012 / 0.0015 / 0.0009%; 0.18 / 0.19 / 0.16 deg; 1.94 / 2.12 / 1.75 deg (v2i_ac) | met |
| pump_dc_error | +0.066 / +0.224 / -0.079 uA (cp_dc, fed by the V-to-I) | met |
| no_slip_warm | 0 slips at tt with the die 20 K warmer than at calibration, VCO ratio 2.536 against 2.535 at 27 C (adc_drift) | met |
| sndr (model) | peak 50.0 / 43.1 / 52.2 dB at 70 / 30 / 100 mV | pending |
| sndr_mismatch (model) | 49.5, 55.0, 48.4 and 51.4 dB | pending |
| model_slope (model) | +3.8 / +1.0 / -5.5% from 250 MHz/V | met |
| model lag margins (model) | low 1.39 / 1.72 / 1.03 ns, high 1.64 / 1.40 / 2.13 ns | met |
| model_startup (model) | 0 / 0 / 0 slips after cycle 30, VINT from either rail | met |
| cal_bench, cal_reset (logic) | 0 failures, 0 unknown outputs (cal_bench on the curves of make curves with the present swing reference) | met |
| cal slack and route (logic) | setup 0.121 / 1.792 ns and hold 0.353 / 0.158 ns at the slow / fast library, 0 routing and antenna violations (cal_flow) | met |

The start-up row keeps 4.5 ns of its 20 at ss_cold, where the ring's first periods are the slowest to come within 5% of its final period.

Untrimmed, the ring runs at 221.3, 227.7 and 268.7 MHz at code 16 at tt, ss_cold and ff_hot (trim and the decks' search). The trim bench's search picks codes 20, 19 and 14, where the local step is 3.12, 2.94 and 3.02%, and the DAC spans 110.9 to 331.6, 91.0 to 331.0 and 155.5 to 380.9 MHz from code 0 to 31 (trim). The span is timed over the ring's first periods, two from the first rise after 16 ns. At ss_cold CKV drops edges at the top codes: 100 to 200 ns after EN, with a clock-buffer input and 20 fF more than the top level's 8 fF on CKV, code 31 reads 253.9 MHz on CKV against 336.1 MHz on the ring, while code 29 and below follow within 0.1% (a run outside CI). The search never goes above code 24 there. The converter decks' own search picks the same codes.

![Tuning curve](tuning_curve.png)

The tuning curve bends down at both ends at ss_cold, so its second harmonic misses the -50 dBc target there. The VCO alone, fed by an ideal current into IV, bends the same way (doc/failures.md).

![Phase lag in conversion](converter_lag.png)

In the judged window at tt the lag stays between 2.92 and 8.75 ns, inside the phase detector's window from 0.6 to 10 ns.

## Model

The model steps the loop once per clock period: the VCO's phase through the cubic fit of its tuning points, the 2/3 divider and its modulus flop, the detector's lag, the pumps' current into VINT in each switch state, IFF and the quantizer. Its parameters come from the corner's own block runs in the model bench (benches/model.py, wacringadc/blocks.py): seven tuning points at the code that the decks' own search finds, each settled 150 ns and timed over 16 periods, the pump table at VREF and VREF +/- 0.3 V with IFF's gain and the integrator's capacitance, the quantizer's offset from a slow ramp of VINT through VREF, and two noise estimates from .noise. The input path's noise is the bias block, V-to-I and summing node referred to the input. The ring's own noise is the crossing jitter of stage 1's output, from the .noise of its own devices at bias points inside the transition and of the sources that move the swing through VBP, summed from their per-device contributions (doc/error_budget.md has the split). Both are estimates, since ngspice has no periodic noise analysis, and the noise is drawn from a fixed seed. The bench took 8.2, 8.9 and 8.4 CPU minutes at tt, ss_cold and ff_hot in that run.

| figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| code, centre at zero input | 20, 253.39 MHz | 19, 251.51 MHz | 14, 253.62 MHz |
| KV, slope of the fit | 259.4 MHz/V | 252.5 MHz/V | 236.3 MHz/V |
| HD2, HD3 of the fit at 100 mV | -49.2, -60.8 dBc | -35.2, -67.5 dBc | -54.4, -65.9 dBc |
| IFF gain, integrator capacitance | 59.5 uA/V, 2.35 pF | 55.8 uA/V, 2.60 pF | 65.0 uA/V, 2.10 pF |
| CP1 charge to discharge, lock lag e0 | 1.144, 5.34 ns | 1.183, 5.42 ns | 1.111, 5.26 ns |
| quantizer offset | -0.42 mV | -0.36 mV | -0.31 mV |
| ring L(1 MHz), estimate from .noise | -92.5 dBc/Hz | -92.1 dBc/Hz | -91.7 dBc/Hz |
| input path noise, 0.1 to 100 kHz | 44.9 uV rms | 41.5 uV rms | 45.8 uV rms |
| peak SNDR over 100 kHz (amplitude) | 50.0 dB (70 mV) | 43.1 dB (30 mV) | 52.2 dB (100 mV) |
| SNDR at 100 mV | 48.2 dB | 35.2 dB | 52.2 dB |

doc/error_budget.md splits the SNDR into its sources and the window into its terms. The row misses at every corner. The tuning curve's second harmonic, largest at ss_cold, and the ring's own noise are the largest terms. On four fixed-seed mismatch samples at tt, each block run with its own draw, the peak reads 49.5, 55.0, 48.4, 51.4 dB (sndr_mismatch).

![SNDR against amplitude and the spectrum at the peak, model at tt](sndr.png)

## Calibration logic

The calibration logic (rtl/wacringadc_cal.sv) finds the trim code at zero input. It counts CKV on both edges over windows of 100 clock cycles, so 250 MHz reads 500, runs a successive approximation from code 16 that keeps a trial while its count is at most 500, then measures the code above the result and keeps the nearer of the two. This is the decks' own search, and fed the trim bench's per-code frequencies of the sign-off run of 503dfc0 at tt, ss_cold and ff_hot it picks the same codes 18, 15 and 14 (tests/test_cal.py). Each code change waits 13 cycles, 10 for the VCO and 3 for the synchroniser, and when the lower code wins the logic waits again before done rises, so a calibration takes 686 clock cycles (6.86 us), or 699 when the lower code is kept. The code is then held. The held code does not follow temperature or supply. At tt the code found at 27 C and 1.8 V (20) runs +1.3% from 250 MHz, +1.4% at 37 C, +1.6% at 85 C and +0.8% at -40 C, but -0.7% at 1.62 V and +3.2% at 1.98 V (the extracted VCO with its bias and V-to-I at zero input, frequency over 100 to 200 ns after EN, a run outside CI). With the die 20 K warmer than at calibration the converter converts without a slip (adc_drift). A check should follow any change of supply or any large change of temperature, and a new calibration, with the input held at zero, any raised recal.

A check, started by a rising edge of check once done is high, tests whether the held code is still the best one. It raises hold_input, waits 13 cycles, counts one window and raises recal if the count is more than half the step between the chosen code and its neighbour, plus 1 count, away from 500. The input must be held at zero while hold_input is high, because it moves the count by about 0.5 count per mV. A check takes 116 cycles and leaves done high.

| port | direction | use |
|---|---|---|
| clk | in | 100 MHz converter clock |
| rst_n | in | asynchronous reset, active low, released through two flops |
| ckv | in | CKV, asynchronous to clk, up to 400 MHz |
| start | in | a rising edge starts a calibration while idle or done |
| check | in | a rising edge starts a check while done |
| trim[4:0] | out | TRIM4 to TRIM0 |
| hold_input | out | high while calibrating or checking, for the input to be held at zero |
| done | out | code chosen and held |
| recal | out | a check found the held code off by more than half a step, held until the next start |

| state | cycles | action |
|---|---|---|
| IDLE | | after reset, after done, and between checks |
| SETTLE | 13 | the new code settles and the window's first count passes the synchroniser |
| WINDOW | 100 | two 10-bit CKV counters (rising and falling edges) run, their registered Gray copies are sampled at both ends |
| DECIDE | 1 | keep or drop the trial bit, choose the next code or the neighbour, finish, or compare a check |

The testbench (tb/wacringadc_cal_tb.sv, run by tb/cal_bench.py) drives a behavioural CKV that follows f(code) from tb/curves.txt, the model bench's code sweep of the extracted VCO at tt, ss_cold and ff_hot (`make curves`). It checks the chosen code against each curve's best code and its residual against 2% (codes 20, 19 and 14, residuals +0.99, -0.59 and +1.34% on the curves of make curves with the present swing reference), the ff_hot curve moved half a step up and down (-0.17 and -0.17%), checks with no drift, with 0.3 of a step (no request) and with 0.7 of a step (a request), a start or check held high (one action only), trim steady for 13 cycles before done, no trial above 400 MHz, and every output known after reset. With the threshold at half a step plus 2 counts, a drift of 0.7 of a step sat about one count above it: a 40-seed scratch sweep of the bench's start phases missed it in 31 of 200 runs, and on the current curves cal_bench missed it once, so the threshold is now half a step plus 1 count (2 counts of margin at 0.7 of a step, 4 at 0.3). The seed sweep has not been run again. The stock OpenROAD flow (flow/cal_flow.py, `make flow`) routes the block on sky130hd in a 161.7 by 161.7 um die with 1437 cells, timed one corner at a time with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries and a 5% derate. The flow's `make lvs` fails as installed, so the script stops before it.

## Area

| block | area (um2) | source |
|---|---|---|
| VCO core | 89,708 | extracted layout |
| V-to-I | about 56,000 | estimate, twice the gate area plus the resistors |
| charge pump | about 5,500 | estimate, with 2,028 um2 of MIM |
| bias, quantizer, divider | about 4,500 | estimate |
| calibration logic | 26,160 | routed die (cal_flow) |
| total | about 182,000 | |

## VCO core

The drawn core measures 89,708 um2 (doc/vco_layout.png, made by `layout/vco.py vco --png`). signoff/vco.toml finds no DRC error in the kit's KLayout deck or in Magic's rules, LVS matches (497 devices and 12 ports), and the extraction adds 4286 fF of wiring (sign-off run of e29e1c8). The DAC's fixed parts and the summing master are wide devices, so the extraction holds 733 devices and 2163 capacitors against 1409 and 3105 when every unit was drawn. The swing reference's stack and follower sit in the bottom row beside the other current sources, and its PMOS source beside the amplifier's tail reference. In the sign-off run of c2c40db, before that change, the extracted ring ran 4.6% slower than the schematic at code 16 at tt, the ring outputs' wiring (31 to 35 fF each) being the difference.

![VCO core layout](vco_layout.png)

## Corners and crossings

doc/crossings.md has each block's shortest bench at the crossings of supply, temperature, process and passives (`make crossings`). The V-to-I, divider, quantizer and charge pump hold their figures there, and the VCO's trim holds its 2% row at every crossing, the passive ones included, landing at codes 13 to 24. signoff/trim_corners.toml runs the trim bench on the extracted core at the ten crossings of 1.62 and 1.98 V with -40 and 85 C that tt, ss_cold and ff_hot leave out, each process with its own resistors and capacitors.

## Simulation time

doc/cpu_table.md lists every bench's runs and CPU minutes in the sign-off run of e29e1c8, read from the runs' own logs by scripts/cpu_table.py. That whole CI run on a clean clone took 79 min 28 s of wall time and 430 CPU minutes on this eight-core machine, with nothing else running. The target for the single-ended converter is 45 minutes, and the plan allows 60 with the pair, so the run is over both (pending, ci_time). Most of the growth is the machine: the tuning bench of the circuits before the swing reference changed took 10.6 CPU minutes alone on the same day against 5.5 in the sign-off run of 05f8a5f, and cal_flow, whose logic did not change, took 9.7 CPU minutes against 6.6. The trim search's longer trials, which the slow corners need, add about 30% to each trim run.

The converter runs are most of it. An adc_sine run (the search on the VCO alone, then 2.54 us of the converter) took 14.3 CPU minutes on average and 14.8 at most, and an adc_dc run, which adds the tuning points and the pump table for the agreement row's model, 20.9 and 21.0. Three levers were taken in earlier cuts: the DAC's fixed parts and the summing master drawn as wide devices, the trim search on the VCO alone ahead of the converter deck, and the model's density at the DC inputs taken in the adc_dc run from the block runs it needs. Two others were timed and left out. Bypassing idle devices cut 28% of a transient but ran the ring 0.64% fast over a whole record, and a 100 ps step cut 24% but slowed the ring by 0.26% (doc/failures.md).

The model bench took 7.9 to 8.9 CPU minutes at the corners and on the mismatch samples, most of it the trim search and the seven tuning runs, and its fault three runs of 10.4 minutes on average. cal_bench takes well under a minute and cal_flow 9.7 CPU minutes.

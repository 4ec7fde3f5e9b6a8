# wacringadc datasheet

wacringadc is a VCO-based second-order sigma-delta converter on SKY130 for a microcontroller's monitor channel. A three-stage differential ring VCO is the first integrator. A 2/3 divider, whose modulus is the output bit, and an XOR phase detector compare the VCO's phase with the 100 MHz clock, and a charge-pump integrator with a clocked comparator closes the loop. The bitstream density equals fVCO/fCLK - 2, so the input never sees the fed-back bits.

Each figure below is tagged by where it comes from. Transistor figures are ngspice simulations with the kit's models and junction areas. The VCO core is drawn (layout/vco.py) and its figures come from its extracted netlist (capacitance only), while the other blocks are schematics with estimated wire loads. Model figures come from the loop model (wacringadc/model.py) with parameters from the same corner's block runs. Logic figures come from the calibration logic's Icarus testbench and from the stock OpenROAD flow. Unless a figure names another run, transistor figures come from the sign-off run of commit c2c40db on a clean clone, and model and logic figures from design runs (`signoff sim`) of this cut.

## The design

The input is a degenerated lvt NMOS pair (Rdeg 14.3 kOhm of res_high_po) whose two branches are folded onto lvt PMOS mirrors. IOP, the difference of the two branches, goes into the VCO's summing node, which also takes a 150 uA base current, so the summing node carries I_M = 150 uA at zero input and Gm is about 104 uA/V. Matched copies of the branches (0.57 of each) give IFF, the input fed forward into the integrator.

The ring's tails are the 5-bit trim DAC. Each tail is 23 fixed units plus 1, 2, 4, 8 and 16 switched units of one unit cell (nfet_01v8_lvt W=1.25 L=2 over 46 kOhm), mirrored from a 58-unit master, so a step is about 1/39 of the tail and code 16 is mid-scale. The four DACs (three stages and the replica) and the master are interleaved in one common-centroid array with a ring of dummies. Each DAC drives its stage through a cascode whose gate is the summing node IV, which sits 0.15 V above the units' gates, so the array's long drain rails stay off the pairs' common source.

The loads are symmetric pfet_01v8_lvt loads: a small diode half and a larger bias device whose gate VBP comes from a replica. The replica is one side of a stage at full current, and a PMOS-input amplifier holds its low level at VL = VDDA - VSW, where VSW = R IREF is about 0.75 V. The swing is therefore held at every current and code, and the frequency follows the tail current. A MIM capacitor across each stage's outputs sets the centre, and a differential-to-CMOS buffer with an AC-coupled, self-biased first inverter drives CKV. EN steers the tails between their pairs and a dump path, so the bias chain and the replica loop run whether EN is high or low.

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

The converter finds its trim code at zero input before it converts. Until the calibration logic lands, the converter decks make that search themselves: successive approximation from code 16, then the nearer of the result and the code above it, seven 42 ns trials, each timed from 15 ns after enable. The bias chain and replica loop run while EN is low, so the ring is settled by then: at code 19 and tt the frequency 15 ns after enable is within 0.1% of its value 250 ns later, and at code 14 and ss_cold within 0.1% of its value 380 ns later (scratch runs of the VCO fixture on the extracted core). The judged window is 200 clock periods after 50 settling periods.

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

From the sign-off run of commit c2c40db on a clean clone, whose circuits, benches and layout are those of this cut (schematic blocks around the extracted VCO core; that run's one failure was a pending row that no longer failed, since removed). The tuning curve and the phase lag in conversion, from the same run, are drawn below (`python3 -m wacringadc.plots` on the run's spec folder generates both PNGs).

| row | figure (tt / ss_cold / ff_hot) | status |
|---|---|---|
| density_tt, density | density error 0.0032, 0.0005 at -50, +50 mV (tt); at most 0.0033 at any corner (adc_dc) | met |
| no_slip, no_slip_mismatch | 0 slips at every corner and in 4 samples (adc_sine) | met |
| lag margins | low 1.23 / 1.42 / 1.29 ns, high 1.92 / 1.44 / 2.09 ns (adc_sine) | met |
| power | 2.30 mW at tt (adc_sine) | met |
| centre_trimmed, mismatch | -1.51 / +0.90 / +1.17%, samples -1.17 to +1.55% (trim) | met |
| startup | 6.25 / 6.19 / 9.12 ns (vco_start) | met |
| vco_stability, stage_gain | 56.2 / 51.3 / 61.7 deg; stage gain 6.0 / 6.0 / 4.1 (vco_loop) | met |
| input_gain | 254.6 / 219.5 / 238.7 MHz/V (adc_gain) | pending at ss_cold |
| tuning_hd2 | -45.3 / -39.6 / -64.0 dBc (tuning) | pending at tt and ss_cold |
| tuning_hd3 | -67.1 / -91.0 / -64.8 dBc (tuning) | met |
| headroom, resistor_noise | 124.6 / 75.4 / 171.0 mV; 1.00 | met |
| no_slip_warm | 0 slips at tt, with the lag 0.15 ns from the window's edge (adc_drift) | met |
| sndr (model) | peak 48.1 / 44.3 / 54.9 dB at 50 / 40 / 100 mV (model) | pending |
| model_slope (model) | -0.4 / -12.4 / -4.8% from 250 MHz/V (model) | pending at ss_cold |
| model lag margins (model) | low 2.16 / 1.48 / 1.16 ns, high 0.95 / 1.71 / 1.95 ns (model) | met |
| model_startup (model) | 6 / 0 / 0 slips after cycle 30, VINT from either rail (model) | pending at tt |
| agreement | density at +50 mV, model against transistors: 0.0008 at tt (0.664 against 0.665 at code 19, agreement design run); the sign-off run gives every corner | met at tt |
| cal_bench, cal_reset (logic) | 0 failures, 0 unknown outputs (cal_bench on the curves of make curves) | met |
| cal slack and route (logic) | setup 0.199 / 1.794 ns and hold 0.399 / 0.161 ns at the slow / fast library, 0 routing and antenna violations (cal_flow) | met |

Untrimmed, the ring runs at 230.3, 260.5 and 268.7 MHz at code 16 at tt, ss_cold and ff_hot (vco_start). The trim bench's search picks codes 18, 15 and 14, where the local step is 3.21, 3.40 and 3.16%, and the DAC spans 110.5 to 344.0, 112.1 to 369.8 and 152.1 to 382.3 MHz from code 0 to 31 (trim). The converter decks' own search, with the whole converter loading CKV, picks codes 19, 15 and 14.

![Tuning curve](tuning_curve.png)

The tuning curve bends down at both ends at tt and ss_cold, so its second harmonic misses the -50 dBc target there. The VCO alone, fed by an ideal current into IV, bends the same way (doc/failures.md).

![Phase lag in conversion](converter_lag.png)

In the judged window the lag stays between 1.83 and 8.08 ns, inside the phase detector's window from 0.6 to 10 ns.

## Model

The model steps the loop once per clock period: the VCO's phase through the cubic fit of its tuning points, the 2/3 divider and its modulus flop, the detector's lag, the pumps' current into VINT in each switch state, IFF and the quantizer. Its parameters come from the corner's own block runs in the model bench (benches/model.py, wacringadc/blocks.py): seven tuning points at the code that the decks' own search finds, the pump table at VREF and VREF +/- 0.3 V with IFF's gain and the integrator's capacitance, the quantizer's offset from a slow ramp, and two noise estimates from .noise. The input path's noise is the bias block, V-to-I and summing node referred to the input. The ring's own noise is the crossing jitter of stage 1's output, from its .noise at bias points inside the transition and its slope in the tuning runs, plus VBP's noise, which moves the swing of every stage. Both are estimates, since ngspice has no periodic noise analysis, and the noise is drawn from a fixed seed.

| figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| code, centre at zero input | 18, 246.04 MHz | 15, 251.88 MHz | 14, 252.79 MHz |
| KV, slope of the fit | 249.0 MHz/V | 219.1 MHz/V | 237.9 MHz/V |
| HD2, HD3 of the fit at 100 mV | -45.3, -69.2 dBc | -39.6, -82.3 dBc | -63.1, -64.5 dBc |
| IFF gain, integrator capacitance | 59.5 uA/V, 2.35 pF | 55.8 uA/V, 2.60 pF | 65.0 uA/V, 2.10 pF |
| CP1 charge to discharge, lock lag e0 | 1.144, 5.34 ns | 1.183, 5.42 ns | 1.111, 5.26 ns |
| ring L(1 MHz), estimate from .noise | -91.9 dBc/Hz | -90.6 dBc/Hz | -91.2 dBc/Hz |
| input path noise, 0.1 to 100 kHz | 44.7 uV rms | 41.5 uV rms | 45.5 uV rms |
| peak SNDR over 100 kHz (amplitude) | 48.1 dB (50 mV) | 44.3 dB (40 mV) | 54.9 dB (100 mV) |
| SNDR at 100 mV | 45.0 dB | 39.5 dB | 54.9 dB |

doc/error_budget.md splits the SNDR into its sources and the window into its terms. The row misses at every corner. The tuning curve's second harmonic and the ring's own noise are the largest terms.

![SNDR against amplitude and the spectrum at the peak, model at tt](sndr.png)

## Calibration logic

The calibration logic (rtl/wacringadc_cal.sv) finds the trim code at zero input. It counts CKV on both edges over windows of 100 clock cycles, so 250 MHz reads 500, runs a successive approximation from code 16 that keeps a trial while its count is at most 500, then measures the code above the result and keeps the nearer of the two. This is the decks' own search, and fed the trim bench's per-code frequencies at tt, ss_cold and ff_hot it picks the same codes 18, 15 and 14 (tests/test_cal.py). Each code change waits 13 cycles, 10 for the VCO and 3 for the synchroniser, and when the lower code wins the logic waits again before done rises, so a calibration takes 686 clock cycles (6.86 us), or 699 when the lower code is kept. The code is then held.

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

The testbench (tb/wacringadc_cal_tb.sv, run by tb/cal_bench.py) drives a behavioural CKV that follows f(code) from tb/curves.txt, the model bench's code sweep of the extracted VCO at tt, ss_cold and ff_hot (`make curves`). It checks the chosen code against each curve's best code and its residual against 2% (-1.52, +0.83 and +1.20%), the ff_hot curve moved half a step up and down (-0.40 and -0.39%), checks with no drift, with 0.3 of a step (no request) and with 0.7 of a step (a request), a start or check held high (one action only), trim steady for 13 cycles before done, no trial above 400 MHz, and every output known after reset. A drift of 0.7 of a step sits about one count above the threshold, so in a 40-seed scratch sweep of the bench's start phases it was missed in 31 of 200 runs, while 0.8 of a step raised recal in all of them. The stock OpenROAD flow (flow/cal_flow.py, `make flow`) routes the block on sky130hd in a 164.5 by 164.5 um die with 1469 cells, timed one corner at a time with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) libraries and a 5% derate. The flow's `make lvs` fails as installed, so the script stops before it.

## Area

| block | area (um2) | source |
|---|---|---|
| VCO core | 95,915 | extracted layout |
| V-to-I | about 56,000 | estimate, twice the gate area plus the resistors |
| charge pump | about 5,500 | estimate, with 2,028 um2 of MIM |
| bias, quantizer, divider | about 4,500 | estimate |
| calibration logic | 27,057 | routed die (cal_flow) |
| total | about 190,000 | |

## VCO core

The drawn core measures 95,915 um2 (doc/vco_layout.png, made by `layout/vco.py vco --png`). signoff/vco.toml finds no DRC error in the kit's KLayout deck or in Magic's rules, LVS matches (658 devices and 348 nets after netgen's merging), and the extraction adds 5302 fF of wiring. Against the schematic, the extracted ring runs 4.6% slower at code 16 at tt (230.3 against 241.5 MHz, vco_start on the extracted core in the sign-off run and `signoff sim --schematic`); the ring outputs' wiring (31 to 35 fF each) is the difference.

![VCO core layout](vco_layout.png)

## Corners and crossings

doc/crossings.md has each block's shortest bench at the crossings of supply, temperature, process and passives (`make crossings`), run once on the current circuits and layout (commit a25081f). The V-to-I, divider, quantizer and charge pump hold their figures there. The VCO does not at the passive crossings: with resistors and capacitors high at 85 C its DAC tops out at 236 MHz and trims 5.7% low at code 31, and with them low at -40 C it trims to code 1 with a 4.19% step. Both are listed in signoff/pending.

## Simulation time

The model bench takes about 15 CPU minutes a corner on an eight-core Xeon at 2.0 GHz, most of it the trim search and seven tuning runs on the extracted VCO, against the 5 that the plan allows. cal_bench takes about 4 s. cal_flow took 11.5 minutes of wall time and about 18.5 CPU minutes, against the 15 that the plan allows.

A converter run on the extracted VCO takes about ten CPU minutes, against the four that the plan allows. The converter and VCO fixtures use ngspice's KLU solver, which cut a run by a third; a longer time step would cut more but slows the simulated ring (doc/failures.md). The whole CI run on a clean clone took 34 min 36 s of wall time and 210 CPU minutes on eight cores for commit c2c40db, and 30 min 12 s and 187 CPU minutes for commit 7a2a6ca, against the 30 minutes budgeted. On another eight-core machine (Xeon at 2.0 GHz) the run of commit 2391dd2, with the same circuits and figures, took 90 min 0 s and 542 CPU minutes, each converter run 28 to 32 minutes of wall time with eight at once. Both budgets stand in signoff/pending.

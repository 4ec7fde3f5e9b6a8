# wacringadc datasheet

wacringadc is a VCO-based second-order sigma-delta converter on SKY130 for a microcontroller's monitor channel. A three-stage differential ring VCO is the first integrator. A 2/3 divider, whose modulus is the output bit, and an XOR phase detector compare the VCO's phase with the 100 MHz clock, and a charge-pump integrator with a clocked comparator closes the loop. The bitstream density equals fVCO/fCLK - 2, so the input never sees the fed-back bits.

Every figure below is a transistor simulation in ngspice with the kit's models and junction areas. The VCO core is drawn (layout/vco.py) and its figures come from its extracted netlist (capacitance only); the other blocks are schematics with estimated wire loads. Unless a figure names another run, it comes from the sign-off run of a clean clone (`signoff run` on signoff/wacringadc.toml and signoff/vco.toml, started by .ci/run). The behavioural model and the calibration logic are not built yet, so there is no SNDR figure.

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
| sndr, agreement, cal_* | model and calibration logic not built | pending |

Untrimmed, the ring runs at 230.3, 260.5 and 268.7 MHz at code 16 at tt, ss_cold and ff_hot (vco_start). The trim bench's search picks codes 18, 15 and 14, where the local step is 3.21, 3.40 and 3.16%, and the DAC spans 110.5 to 344.0, 112.1 to 369.8 and 152.1 to 382.3 MHz from code 0 to 31 (trim). The converter decks' own search, with the whole converter loading CKV, picks codes 19, 15 and 14.

![Tuning curve](tuning_curve.png)

The tuning curve bends down at both ends at tt and ss_cold, so its second harmonic misses the -50 dBc target there. The VCO alone, fed by an ideal current into IV, bends the same way (doc/failures.md).

![Phase lag in conversion](converter_lag.png)

In the judged window the lag stays between 1.83 and 8.08 ns, inside the phase detector's window from 0.6 to 10 ns.

## VCO core

The drawn core measures 95,915 um2 (doc/vco_layout.png, made by `layout/vco.py vco --png`). signoff/vco.toml finds no DRC error in the kit's KLayout deck or in Magic's rules, LVS matches (658 devices and 348 nets after netgen's merging), and the extraction adds 5302 fF of wiring. Against the schematic, the extracted ring runs 4.6% slower at code 16 at tt (230.3 against 241.5 MHz, vco_start on the extracted core in the sign-off run and `signoff sim --schematic`); the ring outputs' wiring (31 to 35 fF each) is the difference.

![VCO core layout](vco_layout.png)

## Corners and crossings

doc/crossings.md has each block's shortest bench at the crossings of supply, temperature, process and passives (`make crossings`), run once on the current circuits and layout (commit a25081f). The V-to-I, divider, quantizer and charge pump hold their figures there. The VCO does not at the passive crossings: with resistors and capacitors high at 85 C its DAC tops out at 236 MHz and trims 5.7% low at code 31, and with them low at -40 C it trims to code 1 with a 4.19% step. Both are listed in signoff/pending.

## Simulation time

A converter run on the extracted VCO takes about ten CPU minutes, against the four that the plan allows. The converter and VCO fixtures use ngspice's KLU solver, which cut a run by a third; a longer time step would cut more but slows the simulated ring (doc/failures.md). The whole CI run on a clean clone took 34 min 36 s of wall time and 210 CPU minutes on eight cores for commit c2c40db, and 30 min 12 s and 187 CPU minutes for commit 7a2a6ca, against the 30 minutes budgeted. On another eight-core machine (Xeon at 2.0 GHz) the run of commit 2391dd2, with the same circuits and figures, took 90 min 0 s and 542 CPU minutes, each converter run 28 to 32 minutes of wall time with eight at once. Both budgets stand in signoff/pending.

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

The converter finds its trim code at zero input before it converts. Until the calibration logic lands, the converter decks make that search themselves: successive approximation from code 16, then the nearer of the result and the code above it, seven 42 ns trials. The judged window is 200 clock periods after 50 settling periods.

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

From the sign-off run of a clean clone (schematic blocks around the extracted VCO core):

| row | figure (tt / ss_cold / ff_hot) | status |
|---|---|---|
| density_tt, density | density error 0.0008, 0.0017 at -50, +50 mV (tt); at most 0.0028 at any corner (adc_dc) | met |
| no_slip, no_slip_mismatch | 0 slips at every corner and in 4 samples (adc_sine) | met |
| lag margins | low 1.36 / 1.48 / 1.34 ns, high 1.64 / 1.51 / 1.76 ns (adc_sine) | met |
| power | 2.30 mW at tt (adc_sine) | met |
| centre_trimmed, mismatch | -0.71 / +1.11 / -0.52%, samples -1.42 to +1.34% (trim, extracted VCO) | met |
| startup | 6.2 / 6.1 / 9.0 ns (vco_start, extracted VCO) | met |
| vco_stability, stage_gain | 56.3 / 50.4 / 61.7 deg; stage gain 6.0 / 6.0 / 4.1 (vco_loop) | met |
| input_gain | 250.9 / 213.9 / 234.2 MHz/V (adc_gain) | pending at ss_cold |
| tuning_hd2, tuning_hd3 | HD2 -51.5 / -39.1 / -51.8 dBc, HD3 -59.8 / -88.1 / -52.6 dBc (tuning) | pending |
| headroom, resistor_noise, no_slip_warm | 124.6 / 75.4 / 171 mV; 1.00; 0 slips | met |
| sndr, agreement, cal_* | model and calibration logic not built | pending |

## VCO core

The drawn core measures 95,915 um2 (doc/vco_layout.png, made by `layout/vco.py vco --png`). signoff/vco.toml finds no DRC error in the kit's KLayout deck or in Magic's rules, LVS matches 920 devices and 12 ports, and the extraction adds 5314 fF of wiring. Against the schematic, the extracted ring runs about 5% slower at code 16 at tt; the ring outputs' wiring (31 to 35 fF each) is the difference.

![VCO core layout](vco_layout.png)

## Corners and crossings

doc/crossings.md has each block's shortest bench at the crossings of supply, temperature, process and passives (`make crossings`). The V-to-I, divider, quantizer and charge pump hold their figures there. The VCO does not at the passive crossings: with resistors and capacitors high at 85 C its DAC tops out at 234 MHz, and with them low at -40 C it trims to code 1 with a 4.25% step. Both are listed in signoff/pending.

## Simulation time

A converter run on the extracted VCO took about 24 minutes of wall time with ten single-threaded runs sharing eight cores in the sign-off run, roughly 13 CPU minutes, over the 4 minutes that the plan allows. The whole CI run took about 65 minutes of wall time on eight cores while review runs shared the machine.

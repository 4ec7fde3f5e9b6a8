# wacringadc

wacringadc is a VCO-based second-order sigma-delta ADC on SKY130 for a microcontroller's on-chip monitor channel: 56 dB peak SNDR over 100 kHz, sampled at 100 MHz from 1.8 V. The ring VCO is the first integrator. A 2/3 divider switched by the bitstream and an XOR phase detector compare its phase with the clock, a charge pump into a MIM capacitor is the second integrator, and a StrongARM quantizer closes the loop, so the bitstream density is fVCO/fCLK - 2.

```
             IREF          TRIM0..4  EN
              |                |      |
          +--------+      +------------------+   CKV
          |  bias  |      | vco: summing     |---------+---------------------->
          +--------+      | master, DAC      |         |
VINP --->+-------+  IOP   | tails, 3-stage   |         v
VINN --->|  v2i  |------->| ring, buffer     |   +---------------------------+
         +-------+        +------------------+   | divider: 2/3, modulus     |<-- CLK
             | IFP, IFN                           | flop, CLK/2, DIV/2, XOR   |
             v                                    +---------------------------+
         +----------------------------+              UP |          ^ BIT
         | chargepump: CP1, CP2, IFF, |<----------------+          |
         | MIM integrator, VREF       |<--------------- BIT --+    |
         +----------------------------+                       |    |
                     | VINT, VREF                             |    |
                     v                                        |    |
         +----------------------------+                       |    |
         | quantizer: preamp,         |-----------------------+----+
         | StrongARM, SR, DOUT flop   |-----------------------------------> DOUT
         +----------------------------+
```

Each block is a hand-written SPICE subcircuit in circuits/, and circuits/wacringadc.spice wires them with estimated wire loads. The VCO core is drawn by layout/vco.py, a klayout.db script, and its benches run on its extraction. The benches are ngspice decks in benches/, and the measurements (density, VCO ratio, cycle slips, power, start-up and SNDR) are Python in wacringadc/. The loop model (wacringadc/model.py) steps the loop once per clock with parameters that the model bench takes from each corner's own block runs (wacringadc/blocks.py), and judges the peak SNDR. The start-up calibration is SystemVerilog in rtl/, with a self-checking Icarus testbench in tb/ and a script in flow/ that takes it through the stock OpenROAD flow on sky130hd. doc/datasheet.md describes the converter, doc/error_budget.md splits the SNDR and the detector's window into their sources, doc/design_review.rst keeps the review findings with the runs that cover them, and doc/failures.md keeps the design failures met so far.

## Results

The VCO core is drawn and its rows simulate its extraction; the other blocks are schematics with estimated wire loads. The transistor figures come from the sign-off run of commit c2c40db on a clean clone started by .ci/run, whose circuits and layout are those of this cut, and the model and logic figures from design runs (`signoff sim`) of this cut. Pending rows are listed in signoff/pending with their reasons, and doc/datasheet.md has the figures at every corner.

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
| sndr | peak 48.1 / 44.3 / 54.9 dB (model, design runs of this cut) | pending |
| model_slope, model_startup | slope -0.4 / -12.4 / -4.8%; 6 / 0 / 0 slips from the rails (model) | pending at ss_cold and tt |
| model lag margins | low 2.16 / 1.48 / 1.16 ns, high 0.95 / 1.71 / 1.95 ns (model) | met |
| agreement | density delta 0.0008 at +50 mV at tt (design run) | met at tt |
| cal_bench, cal_reset | 0 failures, 0 unknown outputs (Icarus) | met |
| cal slack, cal_route | setup 0.199 / 1.794 ns, hold 0.399 / 0.161 ns at slow / fast, 0 violations (OpenROAD) | met |

input_gain, no_slip_warm, headroom, resistor_noise, stage_gain, the tuning, the lag margin and the model_* rows are rows of the project's own configuration, beside the specification's. The VCO core also passes its own configuration, signoff/vco.toml: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match and start-up on the extracted netlist, with the planted layout fault caught. The converter's configuration plants three more faults: the start kick's gate on EN instead of its complement, which the layout script draws as the schematic says and vco_start catches on the extracted core; the pump's IFN sink at half its diode's width, which moves the model's lock point out of the window; and a calibration search whose neighbour step compares a signed distance, which cal_bench catches.

## Use

    make sim      # the converter at tt and a DC input of 50 mV: density and VCO ratio
    make layout   # draws the VCO core into build/layout/vco.gds
    make check    # the tests, the layout, then signoff run on each configuration in signoff/
    make flow     # the calibration logic through the stock OpenROAD flow, in build/flow
    make curves   # the VCO's frequency at every code at three corners, into tb/curves.txt
    make crossings review-d3 review-d4 review-r5 review-r7   # runs outside CI, recorded in doc/

The test command is `python3 -m pytest -q` (also `make test`). It needs Python 3.11 with numpy, scipy, matplotlib and pytest, and .ci/run installs them. The layout script runs under $PYTHON_EXE, a Python with KLayout's module; .ci/run installs the module from PyPI where that Python lacks it.

The project needs `signoff`, the sign-off tool installed on the design machine, together with ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under $FLOW_HOME, and the SKY130 PDK under $PDK_ROOT. The flow's `make lvs` fails as installed, so flow/cal_flow.py stops before it. `signoff run signoff/wacringadc.toml` runs every bench at the corners and mismatch samples that signoff/wacringadc.limits.toml names and judges each row, and `signoff run signoff/vco.toml` checks the drawn VCO core. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which is the state of this cut.

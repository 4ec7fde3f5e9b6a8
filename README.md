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

The VCO core is drawn and its rows simulate its extraction; the other blocks are schematics with estimated wire loads. The figures come from the sign-off run of commit e29e1c8 on a clean clone started by .ci/run, which ended SIGNOFF OPEN: every row that failed stands in signoff/pending with its reason. doc/datasheet.md has the figures at every corner, and doc/cpu_table.md the run's CPU minutes.

| row | figure (tt / ss_cold / ff_hot) | status |
|---|---|---|
| density_tt, density | density error at most 0.0004 at tt and 0.0034 at any corner (adc_dc) | met |
| agreement | model against transistors at most 0.0020 / 0.0033 / 0.0034 over both DC inputs (adc_dc) | met |
| no_slip, no_slip_mismatch | 0 slips at every corner and in 4 samples (adc_sine) | met |
| lag margins | low 2.20 / 1.83 / 1.44 ns, high 2.22 / 1.79 / 2.29 ns (adc_sine) | met |
| power | 2.27 mW at tt (adc_sine) | met |
| centre_trimmed, mismatch | +1.01 / -0.47 / +1.24%, samples -1.48 to +1.46% (trim) | met |
| trim_corners | -1.24 to +1.45% at the ten crossings of supply and temperature (trim) | met |
| startup | 6.47 / 15.46 / 13.10 ns (vco_start) | met |
| vco_stability, stage_gain | 53.9 / 49.6 / 59.7 deg; stage gain 5.27 / 5.91 / 3.84 over codes 0, 31 and the searched one (vco_loop) | met |
| input_gain | 257.4 / 240.7 / 230.8 MHz/V (adc_gain) | met |
| tuning_hd2, tuning_hd3 | -49.1 / -35.2 / -54.4 dBc; -60.5 / -65.4 / -65.9 dBc (tuning) | HD2 pending at tt and ss_cold |
| headroom, resistor_noise | 124.6 / 75.4 / 171.0 mV; 1.00 | met |
| ring_headroom | -243.2 / -232.7 / -249.2 mV, the swing amplifier's tail (vco_headroom) | pending |
| IFF match and phase | 0.0015% and 0.19 deg at 100 kHz, 2.12 deg at 1 MHz at worst (v2i_ac) | met |
| pump_dc_error | at most 0.224 uA (cp_dc, fed by the V-to-I) | met |
| no_slip_warm | 0 slips at tt with the die 20 K warmer than at calibration (adc_drift) | met |
| sndr, sndr_mismatch | peak 50.0 / 43.1 / 52.2 dB at 70 / 30 / 100 mV (model); samples 49.5, 55.0, 48.4 and 51.4 dB | pending |
| model_slope, model lag margins | +3.8 / +1.0 / -5.5%; low 1.39 / 1.72 / 1.03 ns, high 1.64 / 1.40 / 2.13 ns (model) | met |
| model_startup | 0 / 0 / 0 slips from the rails (model) | met |
| cal_bench, cal_reset | 0 failures, 0 unknown outputs (Icarus) | met |
| cal slack, cal_route | setup 0.121 / 1.792 ns, hold 0.353 / 0.158 ns at slow / fast, 0 violations (OpenROAD) | met |

input_gain, no_slip_warm, headroom, ring_headroom, trim_corners, resistor_noise, stage_gain, the IFF rows, pump_dc_error, the tuning, the lag margin and the model_* rows are rows of the project's own configuration, beside the specification's. The VCO core also passes its own configuration, signoff/vco.toml: zero DRC errors in the kit's KLayout deck and in Magic's rules, an LVS match and start-up on the extracted netlist, with the planted layout fault caught. The converter's configuration plants three more faults: the start kick's gate on EN instead of its complement, which the layout script draws as the schematic says and vco_start catches on the extracted core; the pump's IFN sink at half its diode's width, which moves the model's lock point out of the window; and a calibration search whose neighbour step compares a signed distance, which cal_bench catches.

## Use

    make sim      # the converter at tt and a DC input of 50 mV: density and VCO ratio
    make layout   # draws the VCO core into build/layout/vco.gds
    make check    # the tests, the layout, then signoff run on each configuration in signoff/
    make flow     # the calibration logic through the stock OpenROAD flow, in build/flow
    make curves   # the VCO's frequency at every code at three corners, into tb/curves.txt
    make crossings review-d3 review-d4 review-r5 review-r7   # runs outside CI, recorded in doc/

The test command is `python3 -m pytest -q` (also `make test`). It needs Python 3.11 with numpy, scipy, matplotlib and pytest, and .ci/run installs them. The layout script runs under $PYTHON_EXE, a Python with KLayout's module; .ci/run installs the module from PyPI where that Python lacks it.

The project needs `signoff`, the sign-off tool installed on the design machine, together with ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under $FLOW_HOME, and the SKY130 PDK under $PDK_ROOT. The flow's `make lvs` fails as installed, so flow/cal_flow.py stops before it. `signoff run signoff/wacringadc.toml` runs every bench at the corners and mismatch samples that signoff/wacringadc.limits.toml names and judges each row, and `signoff run signoff/vco.toml` checks the drawn VCO core. `signoff run signoff/trim_corners.toml` runs the trim bench on the extracted core at the ten crossings of 1.62 and 1.98 V with -40 and 85 C that the three corners leave out, each process with its own resistors and capacitors. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which is the state of this cut.

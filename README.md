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

Each block is a hand-written SPICE subcircuit in circuits/, and circuits/wacringadc.spice wires them with estimated wire loads. The benches are ngspice decks in benches/, and the measurements (density, VCO ratio, cycle slips, power, start-up and SNDR) are Python in wacringadc/. doc/datasheet.md describes the converter, doc/design_review.rst keeps the review findings with the runs that cover them, and doc/failures.md keeps the design failures met so far.

## Results

All figures are from schematic simulations with the kit's models. Pending rows are listed in signoff/pending with their reasons.

| row | figure | corner | view | run | status |
|---|---|---|---|---|---|
| density_tt | density error 0.0022 / 0.0026 at -50 / +50 mV | tt | schematic | adc_dc | met |
| density | as above at tt | every corner | schematic | adc_dc | pending: ss_cold, ff_hot |
| no_slip | 0 slips | every corner | schematic | adc_sine | met at tt, pending at ss_cold, ff_hot |
| no_slip_mismatch | 0, 0, 0, 2 slips in 4 samples | tt | schematic | adc_sine | pending: sample 4 slips at the upper window edge |
| power | 1.65 mW | tt | schematic | adc_sine | met |
| centre_trimmed | +0.03% at code 21 | every corner | schematic, layout not drawn | trim | met at tt, pending at ss_cold, ff_hot |
| centre_trimmed_mismatch | -0.41% to +0.39% | tt | schematic, layout not drawn | trim | met |
| startup | 6.1 ns | every corner | schematic, layout not drawn | vco_start | met |
| sndr, sndr_stretch | | every corner | model | | pending: model not built |
| agreement | | every corner | model and schematic | | pending: model not built |
| cal_bench, cal_reset, cal_* | | tt | logic | | pending: calibration logic not built |
| input_gain | 245 MHz/V | every corner | schematic | adc_gain | met at tt, pending at ss_cold, ff_hot |
| no_slip_warm | 0 slips | tt | schematic | adc_drift | met |
| headroom | 182 / 61 / 201 mV | every corner | schematic | v2i_dc | met |
| resistor_noise | 1.00 of 4kTR | tt | schematic | noise_path | met |

The figures come from the sign-off run of a clean clone, started by .ci/run. input_gain, no_slip_warm, headroom and resistor_noise are rows of the project's own configuration, beside the specification's.

## Use

    make sim      # the converter at tt and a DC input of 50 mV: density and VCO ratio
    make check    # the tests, then signoff run on each configuration in signoff/

The test command is `python3 -m pytest -q` (also `make test`). It needs Python 3.11 with numpy, scipy, matplotlib and pytest, and .ci/run installs them.

The project needs `signoff`, the sign-off tool installed on the design machine, together with ngspice and the SKY130 PDK under $PDK_ROOT. `signoff run signoff/wacringadc.toml` runs every bench at the corners and mismatch samples that signoff/wacringadc.limits.toml names and judges each row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which is the state of this cut.

# wacringadc datasheet

wacringadc is a VCO-based second-order sigma-delta converter on SKY130 for a microcontroller's monitor channel. A three-stage differential ring VCO is the first integrator. A 2/3 divider, whose modulus is the output bit, and an XOR phase detector compare the VCO's phase with the 100 MHz clock, and a charge-pump integrator with a clocked comparator closes the loop. The bitstream density equals fVCO/fCLK - 2, so the input never sees the fed-back bits.

This issue of the datasheet covers the first converting cut. Every figure is from a schematic simulation in ngspice with the kit's models, junction areas and estimated wire loads. Unless a row says design run, it comes from the sign-off run of a clean clone (`signoff run signoff/wacringadc.toml`, started by .ci/run). Design runs are `signoff sim` runs of a block bench at one corner, made while designing, because the sign-off run does not run benches that no row uses. Nothing here comes from an extracted layout or from the model, which are not built yet.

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
| EN | in | high to convert; low resets the divider, clamps VINT to VREF and stops the ring |
| TRIM0 to TRIM4 | in | VCO trim code, TRIM0 the least significant bit, 16 mid-scale |
| DOUT | out | bitstream |
| CKV | out | buffered VCO clock, for the calibration counter |
| VDDA, VDDD, VSS | supply | analog and digital supplies, one ground |

## Results at the typical corner

tt is tt devices, nominal resistors and capacitors, 1.8 V and 27 C.

| figure | value | limit | bench |
|---|---|---|---|
| density error at -50 / +50 mV | 0.0022 / 0.0026 | 0.02 | adc_dc |
| density at -50 / +50 mV | 0.355 / 0.605 | | adc_dc |
| cycle slips, 100 mV sine at 1 MHz | 0 | 0 | adc_sine |
| cycle slips, 4 mismatch samples | 0, 0, 0, 2 | 0 | adc_sine |
| cycle slips, code found at 27 C, converting at 47 C | 0 | 0 | adc_drift |
| power while converting the sine | 1.65 mW | 2.7 mW | adc_sine |
| converter gain over +/-50 mV | 245 MHz/V | 225 to 275 | adc_gain |
| half-slope asymmetry of the gain | -40% | | adc_gain |
| trimmed centre error, code | +0.03%, 21 | +/-2% | trim |
| trimmed centre error, 8 mismatch samples | -0.41% to +0.39% | +/-2% | trim |
| VCO start-up from EN | 6.1 ns | 20 ns | vco_start |
| least VDS - VDSAT of the input path | 182 mV | 50 mV | v2i_dc |
| input-referred path noise, 1.5 to 100 kHz | 18.5 uV rms, -71.6 dBc at 100 mV | | noise_path |
| CP1 charge to discharge ratio | 1.221 | | cp_dc, design run |
| integrator DC gain | 431 | 50 | cp_dc, design run |
| quantizer decision time, 1 mV | 0.34 ns | 0.5 ns | quantizer_tb, design run |

The phase lag of the divider edge behind the clock edge stays between about 1.2 and 9.93 ns with the 100 mV sine (converter_lag.png, from adc_sine at tt in the sign-off run), inside the 0.6 to 10 ns window in the nominal run but with almost nothing spare at the upper edge, and one of four mismatch samples slips at the upper edge. The tuning curve's curvature lowers the VCO's mean frequency under the sine and so moves the lock point up by about 1 ns (doc/failures.md).

![Divider lag with the 100 mV sine](converter_lag.png)

![VCO start-up](vco_start.png)

## Corners

At ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V, 85 C) the converter does not convert yet. The VCO runs at 140 MHz and 432 MHz at code 16 (vco_start) against 238 MHz at tt, and the trim DAC moves the frequency only about 20% each way, so the VCO ratio leaves the divider's range of 2 to 3. The input path keeps its headroom there (61 mV at ss_cold, 201 mV at ff_hot, v2i_dc), and the VCO starts within 6.4 ns. The quantizer's decision takes 0.66 ns at ss_cold against a 0.5 ns budget (quantizer_tb, design run). doc/failures.md has the causes and the first attempt at a VCO with a held swing.

## Simulation time

The times below are the wall times of each run in the sign-off run of a clean clone (`signoff run signoff/wacringadc.toml` from .ci/run, eight single-threaded ngspice runs at a time on eight cores), read from the start and end of each run's files. They stand for CPU time, since each run has one thread.

| bench | runs | seconds a run |
|---|---|---|
| adc_dc | 6 | 168 to 189 |
| adc_sine | 7 | 170 to 184 |
| adc_drift | 1 | 176 |
| adc_gain | 3 | 27 to 32 |
| vco_start | 3 | 2 to 4 |
| v2i_dc, noise_path | 4 | 1 or 2 |

The whole CI run took 8 min 12 s of wall time and 47 CPU minutes, tests and the planted fault included. One converter run, trim search included, stays near 3 CPU minutes against the 6 that the plan allows.

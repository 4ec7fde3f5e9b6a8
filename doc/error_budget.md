# Error budget

The converter's SNDR is judged on the loop model (wacringadc/model.py), which steps the loop once per clock with the parameters that the model bench (benches/model.py) takes from each corner's own block runs: the tuning curve at the searched code, the pump currents into VINT in each switch state at VREF and VREF +/- 0.3 V, IFF's gain, the integrator's capacitance, the quantizer's offset, the input path's noise and the ring's own noise. Each source is switched on alone in an otherwise ideal loop (linear tuning at 250 MHz/V through 250 MHz, no noise, pumps at the plan's ratios with no leak), and the model prints the SNDR that it leaves at 100 mV peak. The plan's budget is given for comparison as a level in dBc.

All figures are from the model, in the model bench's runs of the sign-off run of 05f8a5f on a clean clone, with the extracted VCO core and schematic blocks around it. The noise terms are estimates from .noise, since ngspice has no periodic noise analysis.

## SNDR

| source, SNDR alone at 100 mV (dB) | tt | ss_cold | ff_hot | plan's budget (dBc) | where the model gets it |
|---|---|---|---|---|---|
| quantization | 105.0 | 104.7 | 91.9 | below -100 | the loop itself |
| ring's own noise | 58.1 | 56.1 | 57.1 | -75 | .noise of stage 1 at bias points in its transition and the swing sources' per-device contributions, with the crossing slope from the tuning runs |
| ring, shared sources only | 67.3 | 67.1 | 65.9 | | IREF and NB, VL, the base-current diode and the amplifier's tail reference |
| ring, the rest only | 58.6 | 56.5 | 57.8 | | the stage, the replica's loads and the swing amplifier |
| input path noise | 64.6 | 65.3 | 64.4 | -71 | .noise of the bias, V-to-I and summing node, referred to the input |
| tuning HD2 | 53.8 | 36.7 | 56.0 | -50 | cubic fit to seven tuning points at the searched code |
| tuning HD3 | 61.1 | 69.7 | 66.6 | -60 | the same fit |
| pump leak | 103.4 | 105.0 | 92.2 | below -90 | the pump table's slope over VREF +/- 0.3 V |
| trim residual | 105.1 | 104.7 | 91.9 | | the centre at the searched code |
| **peak SNDR (amplitude)** | **51.9 (70 mV)** | **42.9 (30 mV)** | **52.9 (100 mV)** | 57 (33 mV) | amplitude sweep from 10 to 140 mV, 2^18 bits |

The quantization, leak and trim rows sit far below the others. Their spread between corners is the model's numerical floor at 2^18 bits, not a design effect.

The worst corner is ss_cold. The tuning curve's second harmonic is by far the largest term there, and it falls only 6 dB for each 6 dB of amplitude, so the peak moves down to 30 mV where the noise then sets the SNDR. At tt and ff_hot the second harmonic and the ring's own noise are within about 5 dB of each other. The ring's noise (L(1 MHz) of -92.4, -91.0, -91.7 dBc/Hz at tt, ss_cold and ff_hot) is about 17 dB above the plan's budget, and the input path's noise matches noise_path's -64.6 dBc at tt, 6.4 dB above its -71 dBc budget (pending, path_noise). HD3 stays below the second harmonic at every corner, and at 100 mV it alone would allow 61.1 / 69.7 / 66.6 dB.

## Ring noise split

The ring's noise is the crossing jitter of stage 1's output. At 1 MHz the model bench splits its .noise into the stage's own devices and the sources that move the swing through VBP, and splits those into the replica loop's own sources and the sources that a second ring would share (the bias block's IREF and NB, VL's reference, the base-current diode and the amplifier's tail reference). No ideal source stands in for IV, which comes from the real V-to-I.

| share of the ring's noise at 1 MHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| stage 1's own devices | 26.6% | 47.0% | 22.9% |
| replica loads and swing amplifier | 41.6% | 34.0% | 43.8% |
| VL's reference | 22.3% | 13.4% | 23.5% |
| IREF and NB | 9.4% | 5.5% | 9.7% |
| base-current diode, amplifier tail reference | 0.1% | 0.1% | 0.1% |
| shared sources in all | 31.8% | 18.9% | 33.4% |

The replica's loads and VL's reference are the largest parts. The shared sources are a fifth to a third of the ring's noise, so a pair of rings whose output is their difference cancels at most that part: the ring term alone reads 58.6 / 56.5 / 57.8 dB with the shared sources removed, against 58.1 / 56.1 / 57.1 dB with all of them. The rest, each ring's own stage, replica and amplifier, must be sized down for flicker in the pair's rings.

The power-and-swing formula for a differential ring (eta = 1, V_char = 0.1 V, P the VCO's and the bias block's supply of about 1.5 mW) gives -109.7, -109.5, -109.4 dBc/Hz at 1 MHz, about 18 dB less noise than the .noise estimate, because it counts only the stage's thermal noise and none of the swing reference's flicker. It is printed beside the estimate and not used.

## Phase detector window

The lag's span under the 1 MHz, 100 mV sine, and the shift of its mean from each DC term alone, in ns, against the window from 0.6 to 10 ns (9.4 ns):

| term | tt | ss_cold | ff_hot | plan's budget |
|---|---|---|---|---|
| dynamic span, ideal loop | 5.82 | 5.64 | 6.22 | 6.9 |
| trim residual | +0.05 | -0.50 | -0.42 | +/-0.6 |
| DC current into VINT (IFF's offset) | 0 | 0 | 0 | +/-0.25 |
| CP1 ratio and the pumps' other DC terms | +0.03 | +0.11 | -0.04 | +/-0.1 |
| used | 5.90 | 6.26 | 6.68 | 8.8 |
| least margin, low and high edge, whole model | 1.63, 1.40 | 1.25, 1.90 | 0.92, 2.14 | 0.3 each |

The pump table holds the total current into VINT in each switch state, so the model cannot tell CP2's and IFF's DC errors from CP1's ratio. All of them show in the CP1 row, and the IFF offset row is zero by construction. On transistors (adc_sine, same run) the margins are 2.32 and 1.25 ns at tt, 1.77 and 2.03 ns at ss_cold and 1.57 and 2.17 ns at ff_hot. The model has no gate delays in its divider and detector, so its lag and the transistors' differ by a few tenths of a nanosecond.

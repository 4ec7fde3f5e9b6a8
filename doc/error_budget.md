# Error budget

The converter's SNDR is judged on the loop model (wacringadc/model.py), which steps the loop once per clock with the parameters that the model bench (benches/model.py) takes from each corner's own block runs: the tuning curve at the searched code, the pump currents into VINT in each switch state at VREF and VREF +/- 0.3 V, IFF's gain, the integrator's capacitance, the quantizer's offset, the input path's noise and the ring's own noise. Each source is switched on alone in an otherwise ideal loop (linear tuning at 250 MHz/V through 250 MHz, no noise, pumps at the plan's ratios with no leak), and the model prints the SNDR that it leaves at 100 mV peak. The plan's budget is given for comparison as a level in dBc.

All figures are from the model, in the model bench's runs of the sign-off run of e29e1c8 on a clean clone, with the extracted VCO core and schematic blocks around it. The noise terms are estimates from .noise, since ngspice has no periodic noise analysis.

## SNDR

| source, SNDR alone at 100 mV (dB) | tt | ss_cold | ff_hot | plan's budget (dBc) | where the model gets it |
|---|---|---|---|---|---|
| quantization | 100.0 | 97.5 | 91.9 | below -100 | the loop itself |
| ring's own noise | 58.4 | 57.9 | 57.4 | -75 | .noise of stage 1 at bias points in its transition and the swing sources' per-device contributions, with the crossing slope from the tuning runs |
| ring, shared sources only | 69.8 | 71.7 | 67.6 | | IREF and NB, VL, the base-current diode and the amplifier's tail reference |
| ring, the rest only | 58.8 | 58.1 | 57.8 | | the stage, the replica's loads and the swing amplifier |
| input path noise | 64.6 | 65.3 | 64.4 | -71 | .noise of the bias, V-to-I and summing node, referred to the input |
| tuning HD2 | 49.2 | 35.2 | 54.4 | -50 | cubic fit to seven tuning points at the searched code |
| tuning HD3 | 60.8 | 67.5 | 65.9 | -60 | the same fit |
| pump leak | 99.0 | 96.8 | 92.2 | below -90 | the pump table's slope over VREF +/- 0.3 V |
| trim residual | 100.0 | 97.4 | 91.9 | | the centre at the searched code |
| **peak SNDR (amplitude)** | **50.0 (70 mV)** | **43.1 (30 mV)** | **52.2 (100 mV)** | 57 (33 mV) | amplitude sweep from 10 to 140 mV, 2^18 bits |

The quantization, leak and trim rows sit far below the others. Their spread between corners is the model's numerical floor at 2^18 bits, not a design effect.

The worst corner is ss_cold. The tuning curve's second harmonic is by far the largest term there, and it falls only 6 dB for each 6 dB of amplitude, so the peak moves down to 30 mV where the noise then sets the SNDR. At tt the second harmonic is the largest term as well, and at ff_hot it and the ring's own noise are within about 3 dB of each other. The ring's noise (L(1 MHz) of -92.5, -92.1, -91.7 dBc/Hz at tt, ss_cold and ff_hot) is about 17 dB above the plan's budget, and the input path's noise matches noise_path's -64.6 dBc at tt, 6.4 dB above its -71 dBc budget (pending, path_noise). HD3 stays below the second harmonic at every corner, and at 100 mV it alone would allow 60.8 / 67.5 / 65.9 dB.

## Ring noise split

The ring's noise is the crossing jitter of stage 1's output. At 1 MHz the model bench splits its .noise into the stage's own devices and the sources that move the swing through VBP, and splits those into the replica loop's own sources and the sources that a second ring would share (the bias block's IREF and NB, VL's reference, the base-current diode and the amplifier's tail reference). No ideal source stands in for IV, which comes from the real V-to-I.

| share of the ring's noise at 1 MHz | tt | ss_cold | ff_hot |
|---|---|---|---|
| stage 1's own devices | 27.2% | 48.1% | 22.8% |
| replica loads and swing amplifier | 43.0% | 34.9% | 43.7% |
| VL's reference | 25.6% | 15.3% | 27.9% |
| IREF and NB | 0.4% | 0.1% | 0.7% |
| base-current diode, amplifier tail reference | 3.7% | 1.5% | 4.8% |
| shared sources in all | 29.8% | 17.0% | 33.5% |

The replica's loads and VL's reference are the largest parts. VL is set by an NMOS's VGS and a resistor ratio, so IREF and NB no longer reach the swing through it, and the amplifier's tail reference now feeds VL's reference as well. The shared sources are a sixth to a third of the ring's noise, so a pair of rings whose output is their difference cancels at most that part: the ring term alone reads 58.8 / 58.1 / 57.8 dB with the shared sources removed, against 58.4 / 57.9 / 57.4 dB with all of them. The rest, each ring's own stage, replica and amplifier, must be sized down for flicker in the pair's rings.

The power-and-swing formula for a differential ring (eta = 1, V_char = 0.1 V, P the VCO's and the bias block's supply of about 1.5 mW) gives -109.6, -109.7, -109.5 dBc/Hz at 1 MHz, about 18 dB less noise than the .noise estimate, because it counts only the stage's thermal noise and none of the swing reference's flicker. It is printed beside the estimate and not used.

## Phase detector window

The lag's span under the 1 MHz, 100 mV sine, and the shift of its mean from each DC term alone, in ns, against the window from 0.6 to 10 ns (9.4 ns):

| term | tt | ss_cold | ff_hot | plan's budget |
|---|---|---|---|---|
| dynamic span, ideal loop | 5.99 | 5.32 | 6.21 | 6.9 |
| trim residual | -0.38 | -0.17 | -0.41 | +/-0.6 |
| DC current into VINT (IFF's offset) | 0 | 0 | 0 | +/-0.25 |
| CP1 ratio and the pumps' other DC terms | +0.03 | +0.11 | -0.04 | +/-0.1 |
| used | 6.40 | 5.60 | 6.66 | 8.8 |
| least margin, low and high edge, whole model | 1.39, 1.64 | 1.72, 1.40 | 1.03, 2.13 | 0.3 each |

The pump table holds the total current into VINT in each switch state, so the model cannot tell CP2's and IFF's DC errors from CP1's ratio. All of them show in the CP1 row, and the IFF offset row is zero by construction. On transistors (adc_sine, same run) the margins are 2.20 and 2.22 ns at tt, 1.83 and 1.79 ns at ss_cold and 1.44 and 2.29 ns at ff_hot. The model has no gate delays in its divider and detector, so its lag and the transistors' differ by a few tenths of a nanosecond.

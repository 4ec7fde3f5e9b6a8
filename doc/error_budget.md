# Error budget

The converter's SNDR is judged on the loop model (wacringadc/model.py), which steps the loop once per clock with the parameters that the model bench (benches/model.py) takes from each corner's own block runs: the tuning curve at the searched code, the pump currents into VINT in each switch state at VREF and VREF +/- 0.3 V, IFF's gain, the integrator's capacitance, the quantizer's offset, the input path's noise and the ring's own noise. Each source is switched on alone in an otherwise ideal loop (linear tuning at 250 MHz/V through 250 MHz, no noise, pumps at the plan's ratios with no leak), and the model prints the SNDR that it leaves at 100 mV peak. The plan's budget is given for comparison as a level in dBc.

All figures are from the model, in design runs of the model bench (`signoff sim signoff/wacringadc.toml model`, and review/review.toml for ss_cold) on this cut's circuits, with the extracted VCO core and schematic blocks around it. The sign-off run repeats them at every corner. The noise terms are estimates from .noise, since ngspice has no periodic noise analysis.

## SNDR

| source, SNDR alone at 100 mV (dB) | tt | ss_cold | ff_hot | plan's budget (dBc) | where the model gets it |
|---|---|---|---|---|---|
| quantization | 112.2 | 96.5 | 92.4 | below -100 | the loop itself |
| ring's own noise | 58.0 | 55.7 | 57.2 | -75 | .noise of stage 1 at five bias points and of VBP, with the crossing slope from the tuning runs |
| input path noise | 64.6 | 65.3 | 64.5 | -71 | .noise of the bias, V-to-I and summing node, referred to the input |
| tuning HD2 | 45.3 | 39.6 | 63.1 | -50 | cubic fit to seven tuning points at the searched code |
| tuning HD3 | 69.2 | 82.1 | 64.5 | -60 | the same fit |
| pump leak | 108.1 | 96.8 | 92.7 | below -90 | the pump table's slope over VREF +/- 0.3 V |
| trim residual | 112.8 | 96.5 | 92.4 | | the centre at the searched code |
| **peak SNDR (amplitude)** | **48.1 (50 mV)** | **44.3 (40 mV)** | **54.9 (100 mV)** | 57 (33 mV) | amplitude sweep from 10 to 140 mV, 2^18 bits |

The quantization, leak and trim rows sit far below the others. Their spread between corners is the model's numerical floor at 2^18 bits, not a design effect.

The worst corner is ss_cold, where the peak is 44.3 dB at 40 mV against the specification's 56 dB. Three terms lead. The tuning curve's second harmonic (-39.6 dBc at ss_cold and -45.3 dBc at tt) is the largest, and it falls only 6 dB for each 6 dB of amplitude, so the peak moves to a lower amplitude where the noise then sets the SNDR. The ring's own noise (L(1 MHz) of -90.6 dBc/Hz at ss_cold, -91.9 at tt and -91.2 at ff_hot) is the largest noise term, about 17 dB above the plan's budget. Most of it is the flicker of VBP, which sets the swing of every stage, so it moves the frequency as f0/VSW times its own noise (about 340 MHz/V, or 1.36 times as much as the same voltage at the input). The replica's two load devices and the swing amplifier's NMOS mirror give most of VBP's flicker (doc/failures.md, Peak SNDR below 56 dB). The input path's noise matches noise_path's figure of -64.6 dBc at tt, 6.4 dB above its -71 dBc budget (pending, path_noise).

The power-and-swing formula for a differential ring (eta = 1, V_char = 0.1 V, P the VCO's and the bias block's supply of about 1.5 mW) gives -110.1, -110.0 and -109.8 dBc/Hz at 1 MHz, about 18 dB less noise than the .noise estimate, because it counts only the stage's thermal noise and none of the swing reference's flicker. It is printed beside the estimate and not used.

With the HD2 at -55 dBc and both noises at their budgets, the same formula as the plan's, (SNR + |HD2|)/2 - 3 dB, would give about 59 dB. The sndr row stays open (signoff/pending) with these figures.

## Phase detector window

The lag's span under the 1 MHz, 100 mV sine, and the shift of its mean from each DC term alone, in ns, against the window from 0.6 to 10 ns (9.4 ns):

| term | tt | ss_cold | ff_hot | plan's budget |
|---|---|---|---|---|
| dynamic span, ideal loop | 5.61 | 5.73 | 6.38 | 6.9 |
| trim residual | +0.45 | -0.21 | -0.31 | +/-0.6 |
| DC current into VINT (IFF's offset) | 0 | 0 | 0 | +/-0.25 |
| CP1 ratio and the pumps' other DC terms | +0.03 | +0.11 | -0.04 | +/-0.1 |
| used | 6.09 | 6.06 | 6.74 | 8.8 |
| least margin, low and high edge, whole model | 2.16, 0.95 | 1.48, 1.71 | 1.16, 1.95 | 0.3 each |

The pump table holds the total current into VINT in each switch state, so the model cannot tell CP2's and IFF's DC errors from CP1's ratio. All of them show in the CP1 row, and the IFF offset row is zero by construction. On transistors (adc_sine, sign-off run of c2c40db) the margins are 1.23 and 1.92 ns at tt, 1.42 and 1.44 ns at ss_cold and 1.29 and 2.09 ns at ff_hot. The model's lag sits about 0.8 ns later than the transistors' at tt, which the model's ideal divider and detector (no gate delays) account for in part.

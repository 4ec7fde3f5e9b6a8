# Crossings

CI judges the converter at tt, ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The specification's ranges allow other combinations, so each block's shortest bench was run once at the crossings below with `make crossings` (review/crossings.toml, outside CI). The VCO is the extracted core, the other blocks are schematics. These are the results of one run, made with the circuits and layout of commit a25081f (the layout drawn by `make layout` and extracted by signoff). An earlier run on the layout of 43b6e13, before NB's strap was moved and the CKV buffer's tail was shortened, is replaced by it; the other blocks' figures did not change and the VCO's moved by a few MHz.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_low_hot | ss | 1.62 V | 85 C | typical |
| ff_low_hot | ff | 1.62 V | 85 C | typical |
| ff_high_cold | ff | 1.98 V | -40 C | typical |
| ss_passives_low_cold | ss | 1.62 V | -40 C | low |
| ss_passives_low_hot | ss | 1.62 V | 85 C | low |
| ff_passives_high_cold | ff | 1.98 V | -40 C | high |
| ff_passives_high_hot | ff | 1.98 V | 85 C | high |

## VCO

| corner | code 16 (MHz) | start-up (ns) | trim code | trimmed error | local step | code 0 to 31 (MHz) | loop gain (dB) | phase margin | stage gain |
|---|---|---|---|---|---|---|---|---|---|
| tt | 230.3 | 6.3 | 18 | -1.50% | 3.21% | 111 to 344 | 37.7 | 56.2 deg | 6.0 |
| ss_low_hot | 215.3 | 8.0 | 21 | -0.62% | 2.58% | 104 to 311 | 38.1 | 52.2 deg | 5.4 |
| ff_low_hot | 197.8 | 10.8 | 25 | -0.12% | 2.51% | 151 to 287 | 17.0 | 74.3 deg | 4.5 |
| ff_high_cold | 243.6 | 8.4 | 17 | +0.72% | 3.77% | 128 to 379 | 37.1 | 59.8 deg | 6.2 |
| ss_passives_low_cold | 395.3 | 5.8 | 1 | -0.03% | 4.19% | 240 to 521 | 43.9 | 46.6 deg | 4.3 |
| ss_passives_low_hot | 283.5 | 7.6 | 12 | +1.28% | 2.97% | 156 to 383 | 39.6 | 51.3 deg | 4.2 |
| ff_passives_high_cold | 173.9 | 9.5 | 29 | -1.27% | 2.97% | 178 to 261 | 32.9 | 68.3 deg | 5.7 |
| ff_passives_high_hot | 181.9 | 15.8 | 31 | **-5.71%** | 1.78% | 147 to 236 | **3.3** | 121.9 deg | 4.4 |

The VCO misses at the passive crossings. With resistors and capacitors high at 85 C the DAC tops out at 236 MHz, so centre_trimmed misses by 5.7%, and the replica loop's DC gain falls to 3.3 dB because the swing amplifier runs out of output range: VSW is R IREF, so high resistors widen the swing while the fast, hot loads want VBP close to VDDA. The same crossing cold trims to code 29 with two codes left. With resistors and capacitors low at -40 C the ring runs at 395 MHz at code 16, the search lands at code 1 and the local step is 4.19%, so half a step alone is 2.1%, beyond the 2% budget, although this run found a code 0.03% off. The plan's remedy, a fine trim of VSW below the coarse DAC, covers the step but not the range. Both crossings stand in the pending list (crossing_passives). ff_low_hot also shows the replica loop's gain down to 17 dB, still regulating.

## Other blocks

| corner | V-to-I margin (mV) | Gm (uA/V) | IFF gain | divider failures (250 / 400 MHz) | quantizer decision (ns) | preamp gain | CP1 ratio | DC error into VINT (uA) | integrator DC gain |
|---|---|---|---|---|---|---|---|---|---|
| tt | 125 | 104.5 | 0.570 | 0 / 0 | 0.256 | 7.2 | 1.130 | -0.016 | 416 |
| ss_low_hot | 117 | 100.4 | 0.569 | 0 / 0 | 0.376 | 6.3 | 1.133 | +0.011 | 259 |
| ff_low_hot | 145 | 99.5 | 0.569 | 0 / 0 | 0.278 | 6.9 | 1.132 | +0.006 | 218 |
| ff_high_cold | 126 | 108.8 | 0.571 | 0 / 0 | 0.172 | 8.3 | 1.128 | -0.044 | 445 |
| ss_passives_low_cold | 122 | 126.0 | 0.571 | 0 / 0 | 0.325 | 6.3 | 1.134 | +0.022 | 348 |
| ss_passives_low_hot | 143 | 115.3 | 0.569 | 0 / 0 | 0.375 | 5.4 | 1.133 | +0.005 | 236 |
| ff_passives_high_cold | 103 | 96.9 | 0.572 | 0 / 0 | 0.171 | 9.3 | 1.128 | -0.035 | 530 |
| ff_passives_high_hot | 120 | 89.0 | 0.570 | 0 / 0 | 0.192 | 8.0 | 1.128 | -0.039 | 525 |

The V-to-I, divider, quantizer and charge pump hold their figures at every crossing. Gm follows 1/Rdeg from 89 to 126 uA/V, which with the VCO's own spread is why the input_gain row is pending at ss_cold.

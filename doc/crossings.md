# Crossings

CI judges the converter at tt, ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The specification's ranges allow other combinations, so each block's shortest bench was run once at the crossings below with `make crossings` (review/crossings.toml, outside CI). The VCO is the extracted core, the other blocks are schematics. The other blocks' figures come from one run on the circuits of commit a25081f. The VCO's benches were run again after its swing reference changed, and its section says on which circuits.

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

The VCO's three benches were run again at these crossings on the circuits and layout with the swing reference of an NMOS's VGS and a resistor ratio (vco_start, trim and vco_loop, extracted VCO, run on the work tree that was then committed as 0748cff). The loop columns give the least over the searched code and codes 0 and 31.

| corner | code 16 (MHz) | start-up (ns) | trim code | trimmed error | local step | code 0 to 31 (MHz) | loop gain (dB) | phase margin | stage gain |
|---|---|---|---|---|---|---|---|---|---|
| tt | 221.3 | 6.5 | 20 | +1.01% | 3.12% | 111 to 332 | 32.8 | 53.9 deg | 5.3 |
| ss_low_hot | 220.0 | 13.2 | 21 | +0.50% | 2.45% | 109 to 310 | 35.0 | 51.5 deg | 4.7 |
| ff_low_hot | 237.9 | 15.0 | 18 | +0.31% | 2.73% | 143 to 338 | 10.8 | 61.5 deg | 3.9 |
| ff_high_cold | 213.4 | 9.2 | 21 | -0.19% | 3.39% | 145 to 337 | 29.9 | 57.7 deg | 4.5 |
| ss_passives_low_cold | 280.7 | 13.4 | 13 | +1.66% | 3.51% | 124 to 391 | 38.5 | 44.9 deg | 5.6 |
| ss_passives_low_hot | 244.4 | 12.1 | 17 | +0.47% | 2.63% | 123 to 338 | 35.6 | 49.4 deg | 4.6 |
| ff_passives_high_cold | 191.6 | 9.9 | 24 | -1.23% | 3.01% | 142 to 303 | 29.0 | 60.2 deg | 4.4 |
| ff_passives_high_hot | 219.7 | 10.8 | 21 | +0.41% | 2.46% | 137 to 316 | 9.2 | 63.7 deg | 3.9 |

The trimmed centre holds at every crossing, the passive ones too, because VSW no longer follows the resistor corner. The search lands at codes 13 to 24. With resistors and capacitors low and cold, the replica loop keeps 47.3 deg at the searched code 13 and 44.9 deg at code 31, which that corner's search never visits. There CKV follows the ring within 0.1% up to code 16 (282.5 MHz over 100 to 200 ns after EN, with the top level's 8 fF alone and with a clock-buffer input and 20 fF more) and drops edges at code 31 (401 MHz), so the calibration logic, which counts CKV, finds its code there as the search does (a run outside CI on the same circuits). The loop's DC gain falls to 10.8 and 9.2 dB at the fast hot crossings, at code 0, where the swing amplifier's tail has the least room, and it still regulates there. signoff/trim_corners.toml holds the trim to its 2% row at the ten crossings of supply and temperature with each process's own resistors and capacitors, in CI.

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

The V-to-I, divider, quantizer and charge pump hold their figures at every crossing. Gm follows 1/Rdeg from 89 to 126 uA/V, so the converter's gain moves with the resistor corner.

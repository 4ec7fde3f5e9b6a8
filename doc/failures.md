# Design failures

Each note gives what failed, the cause and the fix, or says that it is still open. Figures name the bench and corner that gave them, all from schematic simulations.

## Converter

### Trim search read no frequency

The first converter runs stopped in the trim search, because each 40 ns trial asked for four VCO periods after 22 ns and the fourth edge fell after the end of the trial. The search now takes two periods after 16 ns in 42 ns trials, seven trials in 294 ns.

### Feed-forward sized for a linear VCO

adc_sine at tt slipped four times, and the divider lag swung over 1 to 9.8 ns of the 10 ns window. IFF had been set to 0.6 of the V-to-I's output swing, which assumes that the VCO's frequency is proportional to its current. With the measured VCO the converter needs IFF = 2 I2 KV / fCLK per volt, 0.255 of the swing at KV = 250 MHz/V and 232 uA/V. The feed-forward copies now carry 0.128 of their branches (v2i_dc reads 0.257 at tt), and adc_sine at tt and its four mismatch samples show no slip.

### Converter gain at 107 MHz/V

The first converter runs read kv_mhz_per_v of 107 and 98 at +50 and -50 mV (adc_dc, tt). The V-to-I had been sized for 100 uA/V on the plan's assumption of a linear VCO. See the V-to-I notes.

### Lock point moved by the tuning curve

In the first cut's sign-off run, mismatch sample 4 of adc_sine at tt slipped twice at the window's upper edge, and the nominal run reached a lag of 9.93 ns. The first cut's VCO had half-slopes over +/-50 mV that differed by 40% (adc_gain), so under the 100 mV sine its mean frequency fell by about 10 MHz. That DC term is not fed forward and moved the lock point about 1 ns up. The replica-biased VCO is close to linear at tt and ff_hot, CP1's excess is now 13%, and adc_sine at tt reads a lag of 2.15 to 8.19 ns, 1.55 ns and 1.81 ns from the window's edges.

### VCO centre spread against the trim range

At code 16 the first cut's ring ran at 140 MHz at ss_cold and 432 MHz at ff_hot against 238 MHz at tt, while the DAC moved the frequency only about 20% each way. Its swing followed the load's |VTP| and overdrive. A first attempt outside the tree with triode loads held by a replica amplifier ran code 16 at 239, 262 and 297 MHz but started in 21.6 and 39.5 ns, and was dropped. The ring is now replica-feedback biased (the amplifier holds the replica's low level at VL = VDDA - VSW), its tails are the DAC and mirror the summing node directly, and the trim bench finds codes 20, 18 and 12 at tt, ss_cold and ff_hot, with the whole span from code 0 to 31 at 117 to 324 MHz (tt), 113 to 325 MHz (ss_cold) and 165 to 391 MHz (ff_hot).

## Bias, V-to-I and VCO path

### NB tails at the pair's sources

We started with tails built as NB mirrors (W=8k L=8 over 30k/k). With the input common mode at 1.0 V and VINN at 0.9 V for a +200 mV input, the pair's source sits near 0.22 V at ss_cold, while an NB sink needs about 0.6 V on its drain. No pair width fixes this, because VGS cannot fall below the threshold (about 0.7 V with body effect at ss_cold). The tails now copy a local replica tail (W=600 L=8 over 1.2k, 60 mV of degeneration) fed from NB through a degenerated lvt PMOS turn, and the block keeps 73 mV of margin on every device at ss_cold (v2i_dc).

### Fold degeneration of 0.3 V

A 3k fold resistor (0.15 V at 50 uA, 0.21 V at 70 uA) left the pair's drain only 12 mV above saturation at ss_cold for +200 mV. The fold resistors are now 2.4k and the fold devices W=400 L=8, which gives the pair 79 mV at ss_cold. The 0.3 V rule cannot be met on the fold at a 1.0 V input common mode.

### RC filter on the tail gate

We tried to filter the reference chain's noise with 400k and 2 pF on the tail gate. The corner came out at 200 kHz rather than the intended 200 Hz, and the 400k resistor's own thermal noise became the largest term in noise_path (about 37 uV of 45 uV input-referred). A useful filter would need nanofarads, since the tail gate's noise voltage is multiplied by the tails' transconductance. The filter was removed.

### 1:5 reference chain

Running the replica chain at 10 uA and copying it 1:5 into each tail put the chain's four devices and three resistors at the top of the noise list, because their noise reaches IOP as common mode with a gain of 5. Running the chain at the full 50 uA costs 40 uA and lowered the path noise from 37 uV to 25 uV input-referred (noise_path, tt).

### Short resistor ratios

A single 6k resistor (w=0.35, l=5.92) in place of five 30k units gave a tail current 10% low, because end resistance weighs more on a short resistor. The NB units now use five parallel 30k resistors. The IFF copy resistors were lengthened by hand to get an IFF gain of 0.6 for the same reason.

### Summing node stand-in with a base current

With the VCO's 50 uA base current added to IOP in a W=80 L=8 diode over 3k, the summing node reached 1.31 V at ss_cold and IOP's output left saturation (margin -95 mV). The VCO's summing master must stay at or below about 1.1 V at ss_cold with its full current. The bench stand-in now carries IOP alone and sits at 1.09 V at most.

### Transconductance against the real VCO

The VCO's frequency goes about as I^0.45, so 100 uA/V gave KV near 107 MHz/V. A first cut with Rdeg at 2k gave 214 uA/V at tt (v2i_dc), not the 230 uA/V we aimed for, because the body effect scales Rdeg by roughly 1.3 in Reff. Rdeg is now 1.7k (w=1.41 l=7.3), which gives 232 uA/V at tt and 233 uA/V at ss_cold, and a VCO gain deck of bias, V-to-I and VCO read 247 MHz/V at tt. That deck has since given way to adc_gain, which reads the same gain through the whole converter (245 MHz/V at tt).

### Fold headroom at the larger swing

With 232 uA/V a +200 mV input puts 96 uA into one branch and 146 uA into the VCO's summing master, which lifts IV to 1.31 V at ss_cold. The 2.4k fold resistors then left IOP's output 84 mV below saturation, the pair 11 mV below and the IFN copy 33 mV below. The fold resistors are now 0.8k and the fold devices W=400 L=4, which gives IOP 63 mV of margin at ss_cold. The path noise did not move (noise_path, 18.4 uV at tt with both 1.2k and 0.8k), because the fold is not the largest term.

### Copy resistor length

Each step in the fold resistor needs the IFF copy resistors tuned again, because their end resistance does not scale with length. For 0.8k folds, l=12.7 gave an IFF gain of 0.627 and l=13.9 gives 0.599 at tt.

### Device loops in the control section

A `foreach` over device names did not expand `$device` inside `@m...[vds]` vectors in `let`, and a quoted list is taken as one word. The headroom lines in v2i_dc are now written out one device at a time.

### Base-current outputs at ss_cold

With 146 uA into the summing master at +200 mV, IV reaches 1.32 V at ss_cold and the VCO's base-current outputs (XMBO1, XMBO2) kept only 39 mV of VDS - VDSAT (v2i_dc, ss_cold). This cannot be fixed in the v2i without giving up gain. The base-current diode and its two copies went from W=80 to W=200, which lowers their VSDSAT, and v2i_dc at ss_cold now reads 86 mV on XMBO1 and 61 mV on the least device of the path (XMOP).

### Differential V-to-I for the linear VCO

The linear VCO needs Gm = KV I_M / f0, so the V-to-I now takes IOP as the difference of its two branches, the VINN branch turned around by a degenerated NMOS mirror. These were met while sizing it (v2i_dc and noise_path, schematic, with a stand-in summing node first):

- The tail reference's NB unit had -7 mV of margin at ss_cold under a PMOS diode with 0.2 V of degeneration. 0.1 V and a W=100 diode give it 191 mV.
- With W=800 L=4 folds the pair kept only 34 mV at +200 mV and ss_cold, since the lvt PMOS needs about 0.78 V of VSG at 45 uA. Folds of W=1000 L=2 give it 78 mV.
- The NMOS mirror at W=200 L=4 with 0.42 V of degeneration left the turn device 17 mV at ss_cold and raised the V-to-I's HD2 to -58 dBc. W=400 L=8 with 0.35 V mends both.
- The IFF gain did not follow the copies' width, because their degeneration sets the current. It is set by the copy resistor's length.
- Series stacks of L=8 devices as the enlarged IREF master put 2.6 to 3.8% more current into every NB unit, since stacked devices run without DIBL. The master is two W=37.2 L=18 devices.
- The 11 kOhm isolation resistor between the IREF pin and NB added 9.1 uV of path noise. At 0.74 kOhm it adds 2.1 uV.
- The tails' own noise does not cancel in IOP, because Rdeg carries each tail's noise to the other side. The tails got the most degeneration the pair's sources allow, 0.16 V.
- With Gm lowered to 125 uA/V for the measured VCO, the IFF copies carry 0.52 of their branches, about 23 uA. The charge pump's IFN diode, sized for 15 uA, then left the IFN copy 40 mV of margin at ss_cold. The diode is now W=32 over 6.5 kOhm, and the copy keeps 245 mV.

### IREF master noise

The 20 times larger IREF master cut its flicker noise from 21.9 to 4.4 uV, but its thermal noise stays, about 16 uV from its 30 kOhm degeneration and 10 uV from the device. The base current is 15 NB units' worth and Gm / I_M is about 1/V, so the master's relative noise reaches the input at full weight: 19.6 uV (-71.1 dBc) alone and 29.8 uV (-67.5 dBc) for the whole path at tt with the stand-in, against the -71 dBc budget. An RC filter on NB (20 MOhm and 40 pF) brings the master's share to 0.35 uV in a scratch run, at about 0.035 mm2 and a 0.4 to 0.8 ms settling time at power-up. It is not in the design, because it changes NB for every block (pending, path_noise).

## VCO

### Enable kicked IV for 200 ns

The first cut turned the tails off with a series switch alone. With EN low the tails sat in deep triode, and when EN rose their gate charge changed, which lifted IV by about 0.2 V. IV carries about 33 pF of tail gates behind roughly 4.6 kOhm, so it took some 200 ns to come back, and the frequency drifted far past the 5% start-up window. We now steer each tail to VDDA through a dump switch while EN is low (MED1 to MED3), so the tails stay saturated and IV hardly moves when EN rises.

### Ring seven times too fast

Narrow loads with no added capacitance ran at 1.7 GHz at code 16 (tt). A 4.5 um square MIM capacitor (about 40 fF) across each stage's outputs brings code 16 to about 237 MHz.

### Weak-inversion loads died at ff_hot

To make the frequency follow the tail current (f proportional to I), we tried wide loads (W=60 um) in weak inversion. The swing then equals the lvt VSG, which is about 0.66 V at ss_cold and nearly zero at ff_hot. The ring ran at 86 MHz at ss_cold and did not oscillate at ff_hot. We went back to narrow loads (W=4 um, L=0.35 um), where overdrive sets most of the swing. The cost is that frequency now goes about as I^0.45 rather than I, so KV and the tuning curve's second harmonic are worse than planned (see the open items in the report).

### Trim trials started with .ic read 3.5% high

With EN high from the start, the trim deck started the ring from an .ic on one stage 1 output. The first large cycles pulled IV up by about 40 mV, and the frequency took about 200 ns to settle, so a 37 ns trial read 246 MHz where the settled ring gives 238 MHz. Each trial now starts with EN rising at 1 ns, as in vco_start, and the reading matches the settled frequency.

### Search state lost on reset

In ngspice, vectors made with `let` after a `tran` belong to that run's plot, and the first trim search fell back to stale values when a later trial opened a new plot. The trim bench and the converter decks now share one search, benches/trim_search.spice, which destroys each trial's plot once it has read the frequency and keeps its state in vectors made before the first trial. Its logged code sequences follow the expected successive approximation (trim and adc_dc, tt).

### Trim netlist lacked the bias cell

A command bench with `cell = "vco"` gets a netlist with the VCO alone, so the deck's bias instance was unknown. The scratch configuration lists `cell = ["bias", "vco"]`.

### Load split and the tuning curve

We sized the replica-biased stage on scratch runs of the ring with its replica loop and the divider on CKV, fed by an ideal current into IV (a design stand-in for the V-to-I) at -30, -15, 0, +15 and +30 uA around the 150 uA base current, 80 ns each. HD2 is the cubic fit's second harmonic at +/-15 uA, which is 100 mV peak at the planned 150 uA/V.

| load diode / bias device W (um), pair W | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 / 6, 16 | -39.7 | | |
| 3 / 3, 16 | -39.0 | | |
| 2 / 4, 16 | -65.2 | -31.6 | -50.2 |
| 3 / 4, 16 | | -36.2 | -34.2 |
| 2 / 4, 8 | | -23.9 | -49.5 |
| 2 / 4, 32 | -57.0 | -36.4 | -55.2 |
| 2 / 4, 64 | | -37.2 | -55.5 |
| 2 / 4, 16, VSW 0.92 V | | | -29.7 |
| 2 / 4, 16, loads at L = 1 um | | -32.6 | -46.3 |
| 0.5 / 4, 16, 30k res_high_po across each load | -39.2 | -33.4 | -41.3 |

A small diode half leaves the curve compressive and a large one expansive, and the crossover moves with the corner. The replica_dc bench shows why: the diode half carries 15% of the tail current at the low level at ss_cold, 28% at tt and 36% at ff_hot, because |VTP| sits much closer to VSW when cold. The wider pair helps at ss_cold, a larger VSW and longer loads do not, and a linear resistor across the load makes every corner compressive. We kept diode 2 um, bias device 4 um and pair 32 um. The tuning bench through the real V-to-I, now that it no longer reads the enable transient (see below), gives HD2 of -45.3 dBc at tt, -39.6 dBc at ss_cold and -64.0 dBc at ff_hot against the -50 dBc target (sign-off run on the extracted VCO, see the pending list). The V-to-I is not the cause: with an ideal current into IV in place of it, the extracted VCO at tt and code 19 steps 6.38, 6.32, 6.31, 6.27, 6.20, 6.20 and 6.16 MHz per 2.6 uA from -7.8 to +10.4 uA, the same 3 to 4% fall in slope (scratch run), while VBP falls 7 mV a step as the replica loop holds the swing. The three recorded attempts at ss_cold are the load split, the pair width and the swing (VSW, load length, parallel resistor). What is left is a swing that tracks part of |VTP|, which changes the swing reference's topology and needs a review of the plan first.

### Swing amplifier's tail in triode

The ring headroom bench (EN high, the ring running, codes 0, 31 and the searched one) read -245 mV at tt and ss_cold and -249 mV at ff_hot. The swing amplifier's PMOS tail (W=16, L=4) had 0.12 V across it against a saturation voltage of 0.37 V, so it carried 10.3 uA of its 20. The pair's inputs sit at VL, 0.75 V below VDDA, and the pair (W=10, L=1) needed about 0.61 V of VSG. Three sizings were run on the VCO schematic (vco_headroom, design runs of 2c2928e's parent):

| pair, tail reference, tail (W/L, um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 40/1, 40/2, 80/2 | +28 mV | -48 mV | +7.5 mV (DC run) |
| 150/1, 160/1, 320/1 | +85.8 mV | +63.4 mV | -9.4 mV |
| 90/0.75, 160/1, 320/1, XCP 48 x 12 um | +85.9 mV | +66.4 mV | -7.8 mV |

The second sizing left the replica loop 10.3 degrees of phase margin at tt, because the pair's capacitance pulls the loop's second poles down. The third gives the loop 61.8, 56.9 and 65.0 degrees (vco_loop on the extracted core), cuts VBP's noise from 40.1 to 32.0 uV rms from 1 to 100 kHz (schematic .noise at tt), and carries 18.5 uA in the tail at tt. It was committed and then reverted, because the code sweep of the extracted VCO (make curves on 7893c8e's parent) bent at high codes with it: at tt the steps fell from about 7 to 4 MHz from code 22 and jumped 30 MHz at code 28, at ff_hot the same happened from code 17 with a jump at 21, and at ss_cold code 17 read 9 MHz below code 16. With the old amplifier every corner's sweep rises smoothly (make curves on 72d809a). The ring itself was not at fault. Runs of the extracted core with the resize at ff_hot showed a single operating point, the amplifier saturated, and the ring stepping about 7.6 MHz a code, while CKV's periods alternated long and short (3.04 and 3.84 ns at code 19), so the sweep's three-period count read either two long periods or two short ones. The wider amplifier column lengthened the rails in the CKV buffer's channel, and CKV's rail coupled 10.84 fF onto the buffer pair's tail node (xs) instead of 6.91 fF. CKV's edges kicked that tail, and the AC-coupled first inverter settled into a period-two pattern that moved each edge by about 0.5 ns. With that capacitor removed from the extracted netlist, CKV's periods agreed within 15 ps. A resize must therefore come with CKV shielded from xs in layout/vco.py, and its extraction must show equal CKV periods at every corner. Until then the amplifier's tail still runs in triode, and ring_headroom stays pending at every corner. At ff_hot the loads need VBP within 0.4 V of VDDA at code 0, and the pair's output device then sits at the edge of triode. Its margin needs a large pair VSG at ff_hot, while the tail at ss_cold needs a small one, and the lvt |VTP| moves by about 0.42 V between the two corners, more than the window between them. Over about 40 DC sizings the output device never read above 27.5 mV at ff_hot, and every sizing that kept ss_cold above 50 mV put it below zero. An NMOS-input amplifier would fit both corners, but it changes the block's topology and waits for the pair's VCO.

### Tuning curve's HD2 with the resized amplifier

While it was in, the resized amplifier took the tuning bench's HD2 at tt from -53.8 to -45.7 dBc (the DAC's narrowing kept in both, design runs of 2c2928e). The loop's DC accuracy does not explain it: VBP's mean matches within 0.5 mV over +/-100 mV. What changed is VBP's ripple at the ring frequency, 5 mV peak to peak with the old amplifier and its 10 x 10 um XCP against 1.6 mV now, and the old amplifier with the larger XCP alone reads -46.7 dBc. The ring's own curve with a quiet VBP is near -46 dBc, as the earlier runs with an ideal current into IV showed, and the -54 dBc came from ripple that partly offset the curvature. Three attempts to win it back were run at tt: a longer pair at the same W/L (W=180, L=1.5, then W=240, L=2) left 40.4 and 28.2 degrees of loop margin; the first with XCP at 48 x 26 um kept 58.3 degrees but lost the tail's headroom at ss_cold (48.7 mV) and read HD3 -57.7 dBc; and half the tail current gave -45.9 dBc. None was kept, and the resize itself was reverted (above). With the old amplifier the curve's HD2 at tt therefore rests in part on VBP's ripple, which the pair's VCO must not count on.

### Enable edge kicked NB

The ring read 248.2 MHz 20 ns after enable at tt and code 19, and 252.8 MHz 250 ns later (scratch run of the tuning fixture on the extracted core). The trim search times its trials from 15 ns after enable and the tuning bench from 29 ns, so both read this transient. NB jumped 28 mV during the enable edge and then sank back through IREF's master over microseconds, dragging VL and the tail currents with it. The cause was the layout: NB's met3 strap ran beside EN's in the strap bank, 25 fF along the whole stack. NB's strap now sits between VSS and VDDA (0.06 fF to EN), and the same run reads 254.0 MHz at 20 ns and 252.9 MHz at 250 ns, so the search's window reads 0.4% high. The tuning rows moved with the fix, because the old curve mixed the transient into every point. At tt, ss_cold and ff_hot HD2 went from -51.5, -39.1 and -51.8 dBc to -44.3, -38.1 and -62.4 dBc, and HD3 from -59.8, -88.1 and -52.6 dBc to -81.5, -56.1 and -68.5 dBc (signoff sim tuning before and after, extracted VCO).

### Buffer tail's gate charge moved NB

With NB's strap moved, ss_cold still read 250 MHz 15 ns after enable and 244 MHz 380 ns later at code 14, 2.3% lower, so the search chose a code whose settled centre was 2.4% low and the converter's lag sat 0.53 ns from the window's high edge (sign-off run of commit 774daa1, extracted VCO). NB sank 10 mV within 10 ns of enable and then crept back over microseconds. The CKV buffer's tail, six NB units drawn as one W=48 L=8 device, fell into its linear region when the ring started: at ss_cold the ring's outputs sit near VDDA, so the buffer's common source is only about 0.5 V, and the tail's 3.3 pF gate took its channel charge from NB. The tail is now W=12 L=2, the same six units in W/L with the same degeneration, with a sixteenth of the gate area. The same scratch run (tuning fixture on the extracted core, ss_cold, code 14) reads 243.9 MHz at 16 ns and 243.6 MHz at 380 ns, and NB moves by less than 1 mV. The tuning rows then read HD2 of -45.3, -39.6 and -64.0 dBc and HD3 of -67.1, -91.0 and -64.8 dBc at tt, ss_cold and ff_hot (sign-off run of c2c40db, extracted VCO), so HD3 is met at every corner, and the converter's least lag margin at ss_cold is 1.42 ns.

### Warm-up against a centred trim

With NB's strap moved but the old buffer tail, adc_drift slipped twice at tt: the code found at 27 C (19, 252.4 MHz) ran at 239.1 MHz once the die was at 47 C, and the lag reached 10.03 ns (sign-off run of commit 774daa1, extracted VCO). The extracted VCO alone falls from 253.9 to 240.2 MHz over the same 20 K at code 19 (scratch run of the tuning fixture), about -2700 ppm/K. A schematic scratch run at tt and code 19 splits the drift: the tail current rises 0.6%, VSW rises 1.2% with the res_high_po, and the frequency falls 5.5%, so the ring itself slows by 4.9% at the same current and swing. The pairs switch near weak inversion, where the input needed to steer the tail grows with kT/q, so each stage spends longer in transition as it warms. The lock point moves about 0.6 ns for each 1% of centre error (2 I2 dx T / I1), and the window leaves about 1.8 ns above the lag at tt (adc_sine). The old search read the ring 1.8% low at tt and so left the converter 1.8% above 250 MHz, on the side that the warm-up uses up, which is why the row had passed. With the buffer tail mended as well (previous note), adc_drift gives 0 slips (sign-off run of c2c40db, extracted VCO), but the lag comes within 0.15 ns of the 10 ns edge. The row is met with almost no margin. The plan's recalibration request at half a step, about 5 K of warm-up, is the answer in the product, and a tail current that rises with temperature would give the row room but changes the bias chain and goes through review first.

### Unit gates loaded IV

The DAC unit was first drawn as W=5 L=8, as in the first cut. With 274 units on IV that is about 90 pF behind the summing master's 1.5 kOhm, a pole near 1 MHz, which would lag the 1 MHz test tone against the feed-forward path. The unit is now nfet_01v8_lvt W=1.25 L=2 over 77 kOhm, about 6 pF in all. lvt also keeps IV near 1 V at ss_cold with 180 uA.

### Frequency wandered in the converter

In the first converter runs with the new VCO, the VCO frequency at a fixed input wandered from 265 to 275 MHz over 200 ns, while the VCO alone held 252.5 +/- 0.3 MHz. NB moved by up to 20 mV, and with the base current now all of I_M, the frequency moves 1:1 with it. Two causes were found. In reset UP is low and BIT high, so CP1's source and CP2's sink stayed on VINT and their current ran through the clamp into VREF, which started the loop with VINT at 1.46 V. The pumps are now steered to their dummies while EN is low. The quantizer's preamp tail runs in its linear region with its gate on NB, so its channel charge moved NB with VINT and with the latch's kicks, and NB, now with the enlarged master's 11 pF behind about 35 kOhm, took half a microsecond to recover. With the quantizer on a separate bias block the frequency held 264.7 +/- 0.3 MHz (scratch converter run at +50 mV and code 20, tt), so the preamp tail now takes its gate from a local reference, an NB unit into an lvt PMOS diode and then a local NMOS diode, and NB sees only that NB unit's quiet drain.

### Trim span trial too short

The first trim bench that printed the frequencies at codes 0 and 31 failed in mismatch sample 4 at tt, because code 0 ran at about 108 MHz there and the 42 ns trial ended before its second period. The two end trials are now 60 ns long.

### Drawn DAC rails slowed the ring

The first drawn core ran at 139 MHz at code 16 against 224 MHz on the schematic (vco_start, tt, extracted), and code 31 ran only 1.29 times faster than code 16 instead of 1.45. Each DAC's output rail carried about 140 fF and each bit rail 60 to 150 fF, and every switched-on bit rail hangs on the tail through its switch, so the pairs' common source saw 250 fF at code 16 and about 600 fF at code 31. A 100 fF capacitor on each tail of the schematic alone took code 16 from 224 to 196 MHz. A cascode between each DAC and its enable switch, with its gate on IV, keeps that capacitance off the common source. The cascode needs headroom, which came from three changes: IV now sits 0.15 V above the units' gates through a 1 kOhm res_high_po, the pairs are lvt (their common source rises about 0.15 V), and the unit resistor went from 77 to 46 kOhm. A cascode with its gate on IV and no lift left the DAC units at 0.24 V, out of saturation. The redrawn core runs at 93 to 96% of the schematic frequency; the rest is the outputs' own wiring, and the MIM capacitors went from 6.6 to 6 um to put code 16 at 226 MHz at tt (extracted).

### CKV lost edges in mismatch and at 370 MHz

With the drawn core, mismatch sample 4 at tt held CKV high at code 16, and sample 1 held it low at code 31, so the trim bench's search and span trials failed. The buffer's mirror output crosses wherever its devices' offset puts it, and at 340 to 370 MHz it no longer reaches the rails, so the first inverter's fixed threshold was missed. At ss_cold code 31 the same happened on the nominal device. The buffer devices are now four times larger, its tail 60 uA, and its first inverter is AC coupled (100 fF) and held at its own threshold by a 100 kOhm resistor. Samples 1 and 4 and ss_cold code 31 then toggle rail to rail (scratch runs on the extracted core). A side effect is that while EN is low CKV rests near mid-supply, so the second inverter draws some static current then.

### Converter gain against the drawn VCO

The drawn VCO's frequency is linear in the summing-node current but not proportional to it, f = a (I - I0) with I0 near a quarter of I_M, so its slope after trim is steeper than f0/I_M. With Gm at 118 uA/V adc_gain read 283 MHz/V at tt on the extracted core. Gm is now 104 uA/V and the feed-forward copies 0.57 of each branch. The slope still moves with the corner: with Gm at 104 uA/V the gain is about 215 MHz/V at ss_cold (tuning) and 234 MHz/V at ff_hot (adc_gain), so no single Gm holds all three within 225 to 275 MHz/V with margin, and the input_gain row is pending at ss_cold.

### Converter runs on the extracted VCO

A converter run takes about ten CPU minutes on the extracted VCO, against three for the first cut and the four that the plan allows, because the core adds 274 unit cells and about 3100 wiring capacitors to every time step. Under a heavily loaded machine one run at ss_cold passed the 20 minutes that the converter benches allowed, so they now allow 45. On the slower machine of the CI run of 2391dd2 a converter run took 28 to 32 minutes of wall time with eight at once, so the 45 minutes keep about a third in hand there. Three ways to shorten it were timed on 300 ns of the converter at tt (scratch decks from the sign-off netlist, the extracted VCO at code 19), with the ring's frequency at zero input against a 20 ps step as the reference (252.39 MHz):

| change | time points | CPU s | ring frequency |
|---|---|---|---|
| as run, 50 ps maximum step | 7020 | 117 | 252.24 MHz (-0.06%) |
| KLU solver | 7022 | 69 to 80 | 252.24 MHz (-0.06%) |
| KLU, 100 ps maximum step | 4619 | 52 | 251.78 MHz (-0.24%) |
| KLU, 200 ps maximum step | 3731 | 43 to 64 | 250.26 MHz (-0.84%) |
| KLU, 200 ps or 1 ns, trtol 1 | 9500 | 83 to 85 | 251.25 MHz (-0.45%) |

The solver's factor time fell by a factor of four, so the converter and VCO fixtures now set KLU. ngspice has no .noise with KLU, and the first sign-off run with KLU set for every bench lost noise_path. A longer step loses ring phase faster than it saves time, because the trapezoidal rule's error grows with the square of the step and the truncation check at the default trtol lets it through. A 0.8% slower ring moves the converter off the code that the search found with 50 ps, so the step stays at 50 ps. A converter run is therefore about nine CPU minutes, and the budget of four is not met.

### Converter run cost with the drawn core

The CI run of the converter with the drawn core took 110 minutes of wall time and 659 CPU minutes, past what the pair can afford. We timed 102 ns of the converter deck at tt on one thread beside other runs (the extracted core with the DAC's fixed parts and the summing master already drawn as wide devices, code 20, 50 ps step, KLU). The run took 50.1 s, of which about 14 s went to parsing and expanding the netlist and 35.7 s to the transient (2413 time points, 9039 iterations, three quarters of them in device evaluation). The wide devices took the extraction from 1409 to 729 devices and from 3105 to 2133 capacitors. Three more levers were timed on the same 102 ns:

| change | transient | ring at code 20 |
|---|---|---|
| as drawn | 35.7 s | 250.48 MHz at a 20 ps step, 250.33 MHz at 50 ps |
| the 60 dummy transistors left out | 34.4 s (-4%) | |
| 100 ps maximum step | 27.1 s (-24%) | 249.83 MHz (-0.26%) |
| bypass of devices whose terminals have not moved | 25.8 s (-28%) | 250.37 MHz (+0.015%) |

We first took the bypass, since the logic blocks sit still between clock edges and the ring's frequency did not move in the first 100 ns. Over a whole 2.54 us record it did. At +50 mV and code 19 at tt the converter deck with bypass read a VCO ratio of 2.6407 in 5.0 CPU minutes, and without it 2.6240 in 6.65 minutes (the same deck and netlist, 157b86e). The ring ran 0.64% fast with bypass, and the agreement row read a density difference of 0.0179 against the model's 0.6222, where without bypass the density of 0.625 gives 0.0029. The bypass is out again. The dummies stay, because they are drawn and the extraction must match the layout. The 100 ps step stays out for the reason in the entry above. What was kept is the search on the VCO alone, ahead of the converter deck, where each trial no longer repeats the whole converter's operating point, and the wide DAC devices. The sign-off run's own figures are in doc/cpu_table.md.

### Wide DAC devices copied more than their share

With the DAC's fixed parts and the summing master drawn as wide devices at the units' current density, the tt centre moved from code 16 to code 20 and code 16 read 220.3 MHz. The kit bins the lvt device by width, so a 1.25 um unit copies 9.0% less than its share of a wide master at tt (12.4% at ss_cold, 5.6% at ff_hot), while a wide fixed part copies its share within 1.6%. The switched bits therefore weighed less against the fixed part. The fixed parts, the master and the CKV buffer's tail are now drawn 10% narrower, which halves the shortfall (4.8% at tt, 8.9% at ss_cold, 0.8% at ff_hot). Code 16 reads 225.7 MHz at tt and the trim bench picks codes 19, 16 and 14 at tt, ss_cold and ff_hot, with local steps of 3.15, 3.10 and 3.02% (design runs of 088696a on the extracted core).

### Warm-up run at the calibration temperature

The warm-up bench (adc_drift) searches at 27 C and converts 20 K warmer. In the sign-off run of b0d7718 it gave exactly the figures of adc_sine at tt, and its converter log read TEMP = 27. The converter deck set the temperature with `option temp` in its control section and then called `reset`, which parsed the netlist again and restored the header's `.temp 27`. The command bench now writes `.temp 47` into the deck after the header, where the last `.temp` read is the one used. Converting warm, the ring runs 4.7% slow at the code found at 27 C (VCO ratio 2.375 against 2.492), the lag reaches 10.09 ns and the loop slips twice (`signoff sim` design run at tt), so no_slip_warm was never met and stands in the pending list. The ring drifts by about -0.24%/K, more than a trim step in 13 K.

### Trimmed centre below the DAC's reach at ss_hot

At ss, 1.62 V and 85 C with resistors and capacitors high (ss_hot), the extracted VCO ran 68.5 MHz at code 0, 146.4 MHz at code 16 and 232.1 MHz at code 31, so the search ended at code 31 with the centre 7.15% low (trim bench, design run of b9dc3b1). Over the twelve crossings of tt, ss and ff (each with its own resistors and capacitors), 1.62 and 1.98 V and -40 and 85 C, code 16 ran from 146 to 337 MHz, a ratio of 2.3, while the DAC moves the tail from 0.59 to 1.38 of mid-scale. The trim search's trials had also been sized for a slowest curve of 90 + 6 x code MHz, so the bench read no period at ss_hot until they were lengthened to a floor of 60 + 4.5 x code MHz.

The tail current is not the cause. A probe of the schematic ring at code 16 read 88 to 94 uA a stage at eight of the crossings, while the ring's actual swing ran from 0.27 V (ff, 1.98 V, -40 C) to 0.79 V (ss_hot), and frequency times swing stayed within 9%. The swing follows VSW through the load's diode half. With VL from an ideal source, the schematic ring at tt and code 16 ran 352, 301, 229, 173 and 153 MHz at VSW = 0.55, 0.65, 0.75, 0.85 and 0.95 V, about VSW^-2 near the design point, and at a fixed 0.75 V the eight crossings spread only from 197 to 286 MHz. VSW = R IREF carried the resistor corner (+14% and -15%) and res_high_po's temperature coefficient straight into the frequency, about twice over.

The first fix took VSW from one lvt NMOS (W=28, L=4) between VDDA and VL. The trim held within 1.7% at every crossing on the extracted core, but the NMOS's body effect added 40 mV at 1.98 V, so VSW read 0.76 V at ss_cold and 0.73 V at ff_hot against 0.78 and 0.68 V with the resistor. The tuning curve follows VSW as well. The model bench then read the slope 14.5% low at ss_cold, HD2 of -41.9 dBc at ff_hot, and 8 and 7 start-up slips at ss_cold and ff_hot (design runs on the extracted core), so it was dropped.

VSW is now XMWB's VGS times R_a/R_b. XMWA and XMWN run at one density, so XMWN copies XMWB's VGS onto XRWN and sinks VGS/R_b through XRW. The ratio removes the resistor corner, VSW falls about 0.6 mV/K, and it moves about 2 mV between 1.62 and 1.98 V. VSW reads 0.733, 0.803 and 0.669 V at tt, ss_cold and ff_hot with R_b at 25.2 um (probe on the extracted core), close to the resistor's values there. R_b was run at 24.4, 24.8 and 25.2 um. The tuning bench's HD2 read -50.3, -49.1 and -49.1 dBc at tt, -34.3, -35.2 and -35.5 dBc at ss_cold and -50.7, -54.4 and -55.6 dBc at ff_hot, and adc_gain read 225.05 MHz/V at ff_hot with 25.2 um. R_b is 24.8 um. Code 16 then runs from 198.5 MHz (ss_hot) to 268.7 MHz (ff_hot) over the twelve crossings, and the search lands at codes 14 to 25 within -1.24 to +1.45% (trim bench, design runs on the extracted core). The ring now drifts about -0.01%/K at tt, so the warm-up bench converts without a slip (adc_drift, 0 slips, VCO ratio 2.517 at 47 C against 2.521 at 27 C).

What this leaves is HD2 at tt. The old reference read -53.8 dBc on the extracted core and -52.7 dBc on the schematic, and the new one -54.8 dBc on the schematic and -49.1 dBc on the extracted core, although VSW, the ring nodes' wiring (within 0.1 fF) and VL's level over the input (0.1 mV) agree between the two extractions. The curve's slope falls 1.4% over +/-100 mV with the old reference and 2.2% with the new. HD2 at tt sits near the point where the curvature changes sign, and small shifts of the code and the centre move it by several dB. It stands in the pending list with the other corners' HD2, which the pair cancels.

A reviewer with only the specification and the changed plan found four faults, none mended. Each ring's HD2 at ss_cold (-35.2 dBc, tuning) asks the pair's rings to match in curvature within about 12% for -60 dBc in D, where the plan allows 20%, and sndr_mismatch runs only at tt. Local steps up to 3.8% leave half a step plus the count and DAC mismatch above 2% (design review Q6), although every crossing and the eight mismatch samples at tt trim within 1.7% (trim_corners, trim). XMWP keeps 0.35 V across it against 0.29 V of saturation at ss_cold and 1.62 V, so VSW moves 7.4 mV from 1.62 to 1.98 V there (the reviewer's hand run of the reference). The swing amplifier's tail still runs in triode (ring_headroom), and the replica loop keeps 44.9 degrees at code 31 with resistors and capacitors low at -40 C, a code that corner's search never visits (doc/crossings.md).

### Documents that ran ahead of the runs

Three statements had no run behind them. The CKV buffer's comment said that CKV toggles at code 31 at ss_cold, taken from the trim bench's span, which times two periods from 16 ns after EN, before CKV stops following. Over 100 to 200 ns, with a clock-buffer input and 20 fF on CKV, code 31 at ss_cold reads 336.1 MHz on the ring and 253.9 MHz on CKV (run outside CI on the present circuits). The datasheet said only that the code is held, with no figure for how the held code moves with temperature and supply. And it gave no wait after power-up, although IREF alone charges NB, so the ring starts about 0.6 us after the supplies and settles within 1% only after about 2 us. Each now has its run, and the datasheet gives the figures on the present circuits.

### EN phase run read the start-up as the centre

The first run of the EN-phase review (adc_sine with EN 2.5, 5 and 7.5 ns after a clock edge instead of 1 ns) found code 5 and slipped 89 to 92 times, with code 16 read at 345 MHz. The deck moved EN for the trim search too, whose trials time the VCO from 16 ns after the trial starts, so a later EN put the ring's first fast periods into the measurement. The deck now searches with EN at 2 ns and moves EN only for the converting run.

## Charge pump

### NB and PB units as pump sources

With NB sinks (0.6 V of drain headroom at ss_cold) and PB sources (about 0.35 V), VINT had only about 0.65 V of room at ss_cold, too little for VREF +/- 0.3 V plus the IFP copy's own headroom. The pumps now run from local references with wide devices and 0.1 to 0.15 V of degeneration. The PMOS reference is fed by one NB unit, and the NMOS reference by a PMOS copy of it, so the up and down currents share one current and CP2's asymmetry stays near 0.02 uA.

### VINT forced relative to VREF in the bench

The first cp_dc forced VINT with a source referenced to VREF. At VREF + 0.3 V the clamp's PMOS conducted back into VREF, and the bench latched at VREF = 2.04 V, which read as a 3k output resistance. The bench now reads VREF first and forces VINT with an absolute source.

### Dummy diode levels

The first sources' dummy (nfet W=2 L=4) sat at 1.22 V with 24 uA, 0.3 V above VREF. The sinks' dummy, first an lvt PMOS W=8 L=4, fell to 0.42 V at ss_cold with 22 uA. They are now W=4 L=4 and W=24 L=4, which puts the sources' dummy at 1.0 V and the sinks' dummy at 0.94 V (tt) and 0.63 V (ss_cold), so the steering nodes move little when a pump changes side.

## Divider

### First DIV edge on the EN release

At tt with 250 MHz CKV, every UP check failed (41 of 41 periods) and UP was high from the DIV edge to the CLK edge. The counter flops had their reset on the slave only. When EN rose while CKV was high, the open slave passed the master's next state at once, so DIV rose on the release itself instead of on a CKV edge. That early edge moved the divider's phase so that two DIV edges fell into one clock period and the DIV/2 toggle took the wrong polarity. We now reset the masters of both counter flops too (a NAND on EN), so the first DIV edge comes on the first CKV rising edge after EN. With that change the bench printed `failures = 0`.

### UP delay judged as a phase error

At ss_cold the first version of the bench failed all 41 periods although UP was correct. It required each UP edge within 0.6 ns of its CLK or DIV edge, and the CLK-to-UP delay is 0.71 ns at ss_cold. Both edges of UP lag by about the same delay, so the bench now judges the width of UP against the time from CLK to DIV (within 0.3 ns) and holds the delay alone to 1 ns.

## Quantizer

### Preamp tail below its compliance

The NMOS pair's sources sit at 0.17 V (tt) and 0.12 V (ss_cold) for a 0.9 V input common mode with a 10 uA pair, while an NB unit needs about 0.55 V on its drain to deliver its current. The tail therefore runs in its linear region. Two NB units give about 15 uA at tt and 12 uA at ss_cold instead of 20 uA, and the current follows the input common mode. We kept the pair wide (W = 8) so that it stays in weak inversion, where the gain depends little on the current, and raised the loads to 45 kOhm. The gain at ss_cold went from 4.1 with 30 kOhm to 5.6.

### SR latch hysteresis

With the NAND SR latch tied straight to the StrongARM nodes, BIT stayed 0 for both signs of a 1 mV input at ss_cold. The same latch node won every time although the preamp gave 4 mV of the right sign. As the losing-side NAND began to switch, its output coupled back through the gate's Miller capacitance and held the old state. We placed an inverter on each latch node and changed the SR latch to a NOR pair, after which both decisions were correct.

### Resolution time at ss_cold

BIT settled 0.66 ns after CLKI at ss_cold when its decision reversed a run of the other sign, against the 0.5 ns budget. Two things caused it. At VREF = VDDA/2 (the pump's divider), the preamp's tail ran in its linear region at ss_cold, drew 7 uA and gave a gain of 4.07. The NOR SR latch made BIT's rising edge wait for BITB and then pass a series PMOS, about 0.16 ns at ss_cold. The preamp is now an lvt pair (W=12, L=0.5) with 27k loads and a tail of three undegenerated units from a local reference, the StrongARM's tail and input pair are W=6, and each latch node drives one inverter, followed by a second inverter that drives BIT and BITB both ways with weak keepers. quantizer_tb reads 0.385 ns at ss_cold, 0.256 ns at tt and 0.190 ns at ff_hot, with a preamp gain of 8.2, 7.2 and 6.2. Over ten CKV phases in a scratch run the worst was 0.401 ns at ss_cold (open in the sense that the divider's loading of CLKI and BIT moves it by 40 ps).

### Quantizer bench too light

BIT had 5 fF, CLKI no load and VREF sat at 0.95 V instead of VDDA/2. With the top level's wire loads, a real charge pump on BIT and BITB, and VDDA/2, the old quantizer got 6 of 12 decisions wrong at 1 mV and ss_cold. With CLKI from an active divider, the CLKI edges differed by about 10 mV from period to period, and the old latch's decision followed that rather than its 4 mV input. The bench now has the real loads and VREF, and presets BIT's edges to the end of the record, so a wrong decision reads as a large tq_ns instead of a missing figure. The new quantizer makes no wrong decision down to 0.1 mV over ten CKV phases (scratch runs).

### PMOS output gated from the latch nodes

Driving BIT straight from the latch nodes through a PMOS reached 0.30 ns, but a reversing decision at 0.1 mV took 120 ps longer, a hysteresis of about 60 uV from the same Miller coupling as the NAND latch. It was not used.

## Charge pump ratio

CP1's source is now 1.13 times its sink (XMU1 W=22.8 over 8.8 um of res_high_po), which puts the lock point at the window's centre. 10k/1.13 (l=8.85) read 1.128 because of end resistance. cp_dc reads 1.130, 1.134 and 1.127 at tt, ss_cold and ff_hot, and a scratch sweep of VINT over VREF +/- 0.3 V stays within 1.120 to 1.138.

## Model bench

### Tuning points from one staircase run

To save the model bench a start-up per input, we first stepped the input through seven levels in one transient, 50 ns a level with 14 ns to settle. At tt the points came out compressed at the low end and about 12 MHz high at zero input (263.4 MHz where the search had measured 250.8 MHz at the same code), because the replica loop takes tens of nanoseconds to follow a step of IV, and the search's trials had also run with the first level applied. Each input is now its own run from enable, as in the tuning bench, and the model bench's zero-input point matches the tuning bench's (246.04 MHz at code 18, tt).

### Tuning points read before they settled

The tuning runs timed 6 periods after 30 ns from enable. At the lowest input the frequency still drifts by about 50 kHz between 110 and 280 ns, and a short count reads about 20 kHz of crossing noise, while the third harmonic at -60 dBc is only about 25 kHz. The fit read HD2 -59.2 and HD3 -54.7 dBc at tt, and the false HD3 was the largest term of the model's SNDR (52.46 dB). Stepping the input within one run does not help, because a 33 mV step takes over 100 ns to reach the frequency through the V-to-I. Both the model's block run and the tuning bench now settle 150 ns and count 16 periods. At tt that reads HD2 -52.96 and HD3 -61.6 dBc, within 0.3 dB of a 400 ns settle (-52.8 and -61.3 dBc), for about 100 CPU s more a run (design runs of 2d3df0a, extracted VCO):

| settle, periods | CPU s | HD2, HD3 |
|---|---|---|
| 80 ns, 6 | 100 | -50.1, -72.1 dBc |
| 120 ns, 6 | 149 | -51.6, -60.0 dBc |
| 160 ns, 6 | 151 | -52.8, -62.3 dBc |
| 150 ns, 16 | 190 | -52.96, -61.6 dBc |
| 400 ns, 16 | 382 | -52.8, -61.3 dBc |

### Quantizer ramp held VREF down

The quantizer-offset deck ramped VINT from 8 mV below VDDA/2 to 4 mV above over 12 clock periods. In the sign-off run of b0d7718 the second mismatch sample at tt stopped the model bench with "the ramp does not cross the threshold", its decisions all low up to +1.6 mV. EN low clamps VINT to VREF, so the ramp's starting level had pulled VREF down by about 4 mV, and VREF, from the pump's 22 kOhm divider and 2 pF, followed it back during the ramp, so VINT - VREF spanned only about 6 mV. VINT now waits at VDDA/2 while the clamp holds, then ramps from 16 mV below to 16 mV above over 24 periods. On the same netlists the nominal tt offset reads -0.42 mV and the second sample +3.32 mV (design runs of the deck alone).

### Code sweep measure past the trial's end

The first `make curves` stopped at tt, because a 42 ns trial asked for four periods after 16 ns and code 0 runs at 110 MHz. The sweep now times three periods in 48 ns trials.

### Pump levels lost between analyses

The pump table's deck kept VREF's levels as vectors, which ngspice drops with the plot of the analysis that made them, so every later point failed. The levels are now kept as shell variables.

### Ring noise with the stage's flicker upconverted

The first ring-noise estimate integrated the stage's noise current over the whole transition and carried the stage's flicker into frequency noise. At tt it gave L(1 MHz) = -87.3 dBc/Hz and an in-band frequency noise ten times the input path's. A symmetric differential stage turns little of its own flicker into phase noise, and the transition's noise is better taken as the node's noise voltage over the crossing slope. The estimate now uses the node's whole .noise integral at the bias points inside the transition and a white spectrum for the stage, and keeps VBP's whole spectrum, which moves the swing of every stage together. It reads -91.9 dBc/Hz at tt, of which the stage is a quarter.

### Peak SNDR below 56 dB

The model reads a peak SNDR of 48.1 dB at 50 mV at tt and 44.3 dB at 40 mV at ss_cold (design runs, `signoff sim` of the model bench on the extracted VCO). Alone at 100 mV, the tuning curve's second harmonic gives 45.3 and 39.6 dB, the ring's own noise 58.0 and 55.7 dB and the input path's noise 64.6 and 65.3 dB. The ring's in-band noise is the flicker of VBP, which sets the swing of every stage, so it reaches the frequency at f0/VSW, about 340 MHz/V, and the input through 1.36 V/V. A schematic .noise of VBP at tt, integrated from 1 to 100 kHz, gives 39.1 uV, of which the replica's two load devices (W=4 and 2, L=0.35, the ring's own load sizes) and the swing amplifier's NMOS mirror (W=2, L=2) are most.

- Attempt 1, the swing amplifier's mirror at W=8, L=8 (schematic .noise of VBP at tt, a scratch run): 29.9 uV, 2.3 dB less, which would move the ring's term to about -60 dBc and the peak by about 1 dB. Not kept, because it does not reach the row and the replica's loads, which must match the ring's, remain.
- The tuning curve's second harmonic, the largest term, has its own three recorded attempts (Load split and the tuning curve, above).

The row stays open. The peak goes as (SNR + |HD2|)/2 - 3 dB, so meeting 56 dB needs the second harmonic near -55 dBc and the noise near -66 dBc together. The pseudo-differential pair of VCOs that the specification names as later work cancels the even-order error, and a replica with longer loads in both the ring and the replica would cut VBP's flicker at the cost of the centre frequency.

### Model start-up from the rails

With VINT started at 0 V or at VDDA, the model slips until period 34 at tt over eight start phases, 6 slips after cycle 30 in all (model_startup). The pumps need about ten periods to bring VINT from a rail to VREF, and the loop then settles. The converter never starts there, because EN low clamps VINT to VREF, and from VREF the model's last slip is in period 5. ss_cold is clean from both rails. The row stays open.

## Calibration logic

### Window count in one cycle

The first cut of the logic computed each window's count (two Gray-to-binary conversions, two differences and their sum) and the search's compare in the same clk cycle. A rough timing check with generic mapping and no placement read -10.8 ns of setup slack at the slow corner, and the first flow run -7.6 ns. The conversions and the count are now registered, and a one-cycle decide state follows the window.

### Counter at 400 MHz

With the platform's full-adder map the 10-bit CKV counter missed 400 MHz at the slow library by 0.35 ns before wiring. Each counter is now two 5-bit halves whose carry comes from a flop that marks a full low half, and the flow lets abc build the adders. The routed block keeps 0.199 ns of setup slack at the slow library with the 5% derate (cal_flow).

### Monitor during conversion

The first logic kept counting windows after done while the converter converted, to raise recal on a drift. The input moves the count by about 0.5 count per mV, so a 20 mV DC input raised recal with no drift, and the threshold was taken from the chosen code's count rather than from the target. The monitor now runs only on a check request, with the input held at zero, and compares against the target (C1 and C2 in doc/design_review.rst).

### Drift check threshold at 0.7 of a step

The check raised recal when its count was more than half the step plus 2 counts from 500. With the curves of the current VCO (make curves on 72d809a), ff_hot's curve moved up half a step holds code 13, whose step to code 14 is 7.57 MHz, 15 counts. A 0.7 step drift then leaves 10.6 counts against a limit of 9.6, and each of the three counts behind the compare reads within a count, so cal_bench saw no recal once. The threshold is now half the step plus 1 count, which keeps 4 counts of margin at 0.3 of a step and 2 at 0.7.

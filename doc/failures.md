# Design failures

Each note gives what failed, the cause and the fix, or says that it is still open. Figures name the bench and corner that gave them, all from schematic simulations.

## Converter

### Trim search read no frequency

The first converter runs stopped in the trim search, because each 40 ns trial asked for four VCO periods after 22 ns and the fourth edge fell after the end of the trial. The search now takes two periods after 16 ns in 42 ns trials, seven trials in 294 ns.

### Feed-forward sized for a linear VCO

adc_sine at tt slipped four times, and the divider lag swung over 1 to 9.8 ns of the 10 ns window. IFF had been set to 0.6 of the V-to-I's output swing, which assumes that the VCO's frequency is proportional to its current. With the measured VCO the converter needs IFF = 2 I2 KV / fCLK per volt, 0.255 of the swing at KV = 250 MHz/V and 232 uA/V. The feed-forward copies now carry 0.128 of their branches (v2i_dc reads 0.257 at tt), and adc_sine at tt and its four mismatch samples show no slip.

### Converter gain at 107 MHz/V

The first converter runs read kv_mhz_per_v of 107 and 98 at +50 and -50 mV (adc_dc, tt). The V-to-I had been sized for 100 uA/V on the plan's assumption of a linear VCO. See the V-to-I notes.

### Lock point moved by the tuning curve (open)

In the first full sign-off run, mismatch sample 4 of adc_sine at tt slipped twice at the window's upper edge, and the nominal run reached a lag of 9.93 ns. An earlier `signoff sim` of the same bench, before the VCO's base-current devices were widened, had shown no slip in its four samples. The VCO's half-slopes over +/-50 mV differ by 40% (adc_gain), so under the 100 mV sine its mean frequency falls by about 10 MHz. That is a DC term which the feed-forward does not carry, and stepping the loop equation with the measured curve puts the mean lag about 1 ns above the 5.5 ns that CP1's 22% ratio sets (5.9 to 6.0 ns in the transistor runs). Stepping the loop with other pump currents or feed-forward gains did not narrow the 8.4 ns span, so the fix lies in the VCO's linearity, not in the pumps.

### VCO centre spread against the trim range (open)

At code 16 the ring runs at 140 MHz at ss_cold and 432 MHz at ff_hot against 238 MHz at tt, while the DAC moves the frequency only about 20% each way, so trim reads -31% at ss_cold (code 31) and +38% at ff_hot (code 0). With replica-biased symmetric loads the frequency goes about as the square root of the tail current, and the swing follows the load's overdrive and threshold over the corners. The converter cannot lock at those corners, because the VCO ratio leaves the 2 to 3 range of the divider.

A first attempt outside the project tree replaced the symmetric loads by triode loads whose swing is held at 0.44 V by a replica amplifier (plain ngspice runs of the VCO with the divider as load, schematic). Code 16 then ran at 239, 262 and 297 MHz at ss_cold, tt and ff_hot, df/dIV rose from 1.07 to 2.28 MHz/uA, and the loop's phase margin was 46 to 78 degrees. It failed start-up (21.6 ns at tt and 39.5 ns at ff_hot against 20 ns), because the ring ran near its small-signal limit, and its HD2 estimate was still about -36 dBc. It is not in the design.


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

BIT settles 0.66 ns after CLKI at ss_cold when its decision reverses an earlier run of the other sign, against the 0.5 ns budget. The falling decision takes 0.51 ns. This is still open.

# v2i failure notes

## NB tails at the pair's sources

We started with tails built as NB mirrors (W=8k L=8 over 30k/k). With the input common mode at 1.0 V and VINN at 0.9 V for a +200 mV input, the pair's source sits near 0.22 V at ss_cold, while an NB sink needs about 0.6 V on its drain. No pair width fixes this, because VGS cannot fall below the threshold (about 0.7 V with body effect at ss_cold). The tails now copy a local replica tail (W=600 L=8 over 1.2k, 60 mV of degeneration) fed from NB through a degenerated lvt PMOS turn, and the block keeps 73 mV of margin on every device at ss_cold (v2i_dc).

## Fold degeneration of 0.3 V

A 3k fold resistor (0.15 V at 50 uA, 0.21 V at 70 uA) left the pair's drain only 12 mV above saturation at ss_cold for +200 mV. The fold resistors are now 2.4k and the fold devices W=400 L=8, which gives the pair 79 mV at ss_cold. The 0.3 V rule cannot be met on the fold at a 1.0 V input common mode.

## RC filter on the tail gate

We tried to filter the reference chain's noise with 400k and 2 pF on the tail gate. The corner came out at 200 kHz rather than the intended 200 Hz, and the 400k resistor's own thermal noise became the largest term in noise_path (about 37 uV of 45 uV input-referred). A useful filter would need nanofarads, since the tail gate's noise voltage is multiplied by the tails' transconductance. The filter was removed.

## 1:5 reference chain

Running the replica chain at 10 uA and copying it 1:5 into each tail put the chain's four devices and three resistors at the top of the noise list, because their noise reaches IOP as common mode with a gain of 5. Running the chain at the full 50 uA costs 40 uA and lowered the path noise from 37 uV to 25 uV input-referred (noise_path, tt).

## Short resistor ratios

A single 6k resistor (w=0.35, l=5.92) in place of five 30k units gave a tail current 10% low, because end resistance weighs more on a short resistor. The NB units now use five parallel 30k resistors. The IFF copy resistors were lengthened by hand to get an IFF gain of 0.6 for the same reason.

## Summing node stand-in with a base current

With the VCO's 50 uA base current added to IOP in a W=80 L=8 diode over 3k, the summing node reached 1.31 V at ss_cold and IOP's output left saturation (margin -95 mV). The VCO's summing master must stay at or below about 1.1 V at ss_cold with its full current. The bench stand-in now carries IOP alone and sits at 1.09 V at most.

## Transconductance against the real VCO

The VCO's frequency goes about as I^0.45, so 100 uA/V gave KV near 107 MHz/V. A first cut with Rdeg at 2k gave 214 uA/V at tt (v2i_dc), not the 230 uA/V we aimed for, because the body effect scales Rdeg by roughly 1.3 in Reff. Rdeg is now 1.7k (w=1.41 l=7.3), which gives 232 uA/V at tt and 233 uA/V at ss_cold, and kv reads 247 MHz/V at tt.

## Fold headroom at the larger swing

With 232 uA/V a +200 mV input puts 96 uA into one branch and 146 uA into the VCO's summing master, which lifts IV to 1.31 V at ss_cold. The 2.4k fold resistors then left IOP's output 84 mV below saturation, the pair 11 mV below and the IFN copy 33 mV below. The fold resistors are now 0.8k and the fold devices W=400 L=4, which gives IOP 63 mV of margin at ss_cold. The path noise did not move (noise_path, 18.4 uV at tt with both 1.2k and 0.8k), because the fold is not the largest term.

## Copy resistor length

Each step in the fold resistor needs the IFF copy resistors tuned again, because their end resistance does not scale with length. For 0.8k folds, l=12.7 gave an IFF gain of 0.627 and l=13.9 gives 0.599 at tt.

## Device loops in the control section

A `foreach` over device names did not expand `$device` inside `@m...[vds]` vectors in `let`, and a quoted list is taken as one word. The headroom lines in v2i_dc are now written out one device at a time.

## KV run too short at ss_cold

At ss_cold with code 31 the ring runs slowly enough that eight rising CKV edges did not fit between 20 ns and 60 ns, so the measure failed. The kv transients now run to 80 ns.

## Base-current outputs at ss_cold (open)

With 146 uA into the summing master at +200 mV, IV reaches 1.32 V at ss_cold and the VCO's base-current outputs (XMBO1, XMBO2) keep only 39 mV of VDS - VDSAT (v2i_dc, ss_cold). This cannot be fixed in the v2i without giving up gain. The summing master needs to sit lower at full current (a wider master, or less degeneration on XMBO1 and XMBO2).

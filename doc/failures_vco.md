# VCO design failures

## Enable kicked IV for 200 ns

The first cut turned the tails off with a series switch alone. With EN low the tails sat in deep triode, and when EN rose their gate charge changed, which lifted IV by about 0.2 V. IV carries about 33 pF of tail gates behind roughly 4.6 kOhm, so it took some 200 ns to come back, and the frequency drifted far past the 5% start-up window. We now steer each tail to VDDA through a dump switch while EN is low (MED1 to MED3), so the tails stay saturated and IV hardly moves when EN rises.

## Ring seven times too fast

Narrow loads with no added capacitance ran at 1.7 GHz at code 16 (tt). A 4.5 um square MIM capacitor (about 40 fF) across each stage's outputs brings code 16 to about 237 MHz.

## Weak-inversion loads died at ff_hot

To make the frequency follow the tail current (f proportional to I), we tried wide loads (W=60 um) in weak inversion. The swing then equals the lvt VSG, which is about 0.66 V at ss_cold and nearly zero at ff_hot. The ring ran at 86 MHz at ss_cold and did not oscillate at ff_hot. We went back to narrow loads (W=4 um, L=0.35 um), where overdrive sets most of the swing. The cost is that frequency now goes about as I^0.45 rather than I, so KV and the tuning curve's second harmonic are worse than planned (see the open items in the report).

## Trim trials started with .ic read 3.5% high

With EN high from the start, the trim deck started the ring from an .ic on one stage 1 output. The first large cycles pulled IV up by about 40 mV, and the frequency took about 200 ns to settle, so a 37 ns trial read 246 MHz where the settled ring gives 238 MHz. Each trial now starts with EN rising at 1 ns, as in vco_start, and the reading matches the settled frequency.

## Search state lost on reset

In ngspice, vectors made with `let` belong to the current plot, and every `reset` plus `tran` opens a new one. The successive-approximation state therefore fell back to stale values. The search now keeps its state in shell variables (`set`) and uses vectors only for arithmetic within one trial.

## Trim netlist lacked the bias cell

A command bench with `cell = "vco"` gets a netlist with the VCO alone, so the deck's bias instance was unknown. The scratch configuration lists `cell = ["bias", "vco"]`.

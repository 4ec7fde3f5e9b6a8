# Divider failure notes

## First DIV edge on the EN release

At tt with 250 MHz CKV, every UP check failed (41 of 41 periods) and UP was high from the DIV edge to the CLK edge. The counter flops had their reset on the slave only. When EN rose while CKV was high, the open slave passed the master's next state at once, so DIV rose on the release itself instead of on a CKV edge. That early edge moved the divider's phase so that two DIV edges fell into one clock period and the DIV/2 toggle took the wrong polarity. We now reset the masters of both counter flops too (a NAND on EN), so the first DIV edge comes on the first CKV rising edge after EN. With that change the bench printed `failures = 0`.

## UP delay judged as a phase error

At ss_cold the first version of the bench failed all 41 periods although UP was correct. It required each UP edge within 0.6 ns of its CLK or DIV edge, and the CLK-to-UP delay is 0.71 ns at ss_cold. Both edges of UP lag by about the same delay, so the bench now judges the width of UP against the time from CLK to DIV (within 0.3 ns) and holds the delay alone to 1 ns.

# Quantizer failure notes

## Preamp tail below its compliance

The NMOS pair's sources sit at 0.17 V (tt) and 0.12 V (ss_cold) for a 0.9 V input common mode with a 10 uA pair, while an NB unit needs about 0.55 V on its drain to deliver its current. The tail therefore runs in its linear region. Two NB units give about 15 uA at tt and 12 uA at ss_cold instead of 20 uA, and the current follows the input common mode. We kept the pair wide (W = 8) so that it stays in weak inversion, where the gain depends little on the current, and raised the loads to 45 kOhm. The gain at ss_cold went from 4.1 with 30 kOhm to 5.6.

## SR latch hysteresis

With the NAND SR latch tied straight to the StrongARM nodes, BIT stayed 0 for both signs of a 1 mV input at ss_cold. The same latch node won every time although the preamp gave 4 mV of the right sign. As the losing-side NAND began to switch, its output coupled back through the gate's Miller capacitance and held the old state. We placed an inverter on each latch node and changed the SR latch to a NOR pair, after which both decisions were correct.

## Resolution time at ss_cold

BIT settles 0.66 ns after CLKI at ss_cold when its decision reverses an earlier run of the other sign, against the 0.5 ns budget. The falling decision takes 0.51 ns. This is still open.

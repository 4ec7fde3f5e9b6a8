* wacringadc bias: IREF master and the NB/PB references
*
* NB unit: nfet_01v8 W=8 L=8 over a 30 kOhm res_high_po (0.3 V at 10 uA).
* A sink of k x 10 uA uses W=8k L=8 over 30k/k, so its gate sees NB at the
* master's current density. PB unit: pfet_01v8_lvt W=8 L=4 diode at 10 uA,
* no degeneration, so PMOS outputs keep their headroom at ss_cold.

.subckt bias IREF NB PB VDDA VSS

* master diode, long and wide for low flicker in every NB mirror
XMN0 IREF IREF nsrc0 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 30k: 0.3 V of degeneration at 10 uA
XRN0 nsrc0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.6

* gate isolation: no DC flows, it keeps the pin's own node apart from NB
XRNB IREF NB VSS sky130_fd_pr__res_high_po w=0.35 l=10

* PB leg: NB unit sinking 10 uA from the PMOS diode
XMN1 PB NB nsrc1 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN1 nsrc1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.6
* PB diode, lvt so PMOS sources leave room at 1.62 V
XMP1 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bias

* wacringadc bias: IREF master and the NB/PB references
*
* NB unit: nfet_01v8 W=8 L=8 over a 30 kOhm res_high_po (0.3 V at 10 uA).
* A sink of k x 10 uA uses W=8k L=8 over 30k/k, so its gate sees NB at the
* master's current density. PB unit: pfet_01v8_lvt W=8 L=4 diode at 10 uA,
* no degeneration, so PMOS outputs keep their headroom at ss_cold.

.subckt bias IREF NB PB VDDA VSS

* master diode
* Two devices in series act as one W/L = 1 device of 20 times the unit's gate
* area, which cuts the flicker noise that every NB copy carries. A stack is
* needed because the kit's models stop at L=20. Its devices run without the
* unit's DIBL, so W is 3% wider than L, which brings an NB unit back to
* 10.0 uA (v2i_dc, tt, schematic).
XMN0A IREF IREF nmid VSS sky130_fd_pr__nfet_01v8 w=37.2 l=18 nf=1 ad=10.79 as=10.79 pd=74.98 ps=74.98
XMN0B nmid IREF nsrc0 VSS sky130_fd_pr__nfet_01v8 w=37.2 l=18 nf=1 ad=10.79 as=10.79 pd=74.98 ps=74.98
* 30k: 0.3 V of degeneration at 10 uA
XRN0 nsrc0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.6

* pin isolation
* Kept short and wide: no DC flows in it, but its thermal noise sits on NB.
XRNB IREF NB VSS sky130_fd_pr__res_high_po w=1.41 l=2

* PB leg: NB unit sinking 10 uA from the PMOS diode
XMN1 PB NB nsrc1 VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRN1 nsrc1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.6
* PB diode, lvt so PMOS sources leave room at 1.62 V
XMP1 PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bias

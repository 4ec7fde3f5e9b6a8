* wacringadc v2i: degenerated NMOS pair, IOP as the difference of the two folds

.subckt v2i VINP VINN IOP IFP IFN NB VDDA VSS

* tail reference
* Noise of this chain reaches both tails alike and cancels in IOP and in
* IFP - IFN, so a single NB unit at 10 uA is enough.
XMRN rp NB rns VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRRN rns VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.6
* 10k: only 0.1 V, so the NB unit keeps its margin at ss_cold
XRRP rps VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=42.21
XMRP rp rp rps VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XRRO ros VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=42.21
XMRO tg rp ros VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=1 ad=29 as=29 pd=200.58 ps=200.58
* replica tail, one tail over 4.5
XMTR tg tg trs VSS sky130_fd_pr__nfet_01v8_lvt w=88.89 l=8 nf=1 ad=25.78 as=25.78 pd=178.36 ps=178.36
XRTR trs VSS VSS sky130_fd_pr__res_high_po w=1.41 l=68.27

* tails, 45 uA each
* The pair's sources fall to about 0.3 V at ss_cold and -200 mV, which leaves
* 0.16 V for degeneration. Each tail's own noise is not cancelled: Rdeg, not
* the pair, carries it to the other side, so it reaches IOP almost in full.
XMT1 sp tg ts1 VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=8 nf=1 ad=116 as=116 pd=800.58 ps=800.58
XRT1 ts1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=14.23
XMT2 sn tg ts2 VSS sky130_fd_pr__nfet_01v8_lvt w=400 l=8 nf=1 ad=116 as=116 pd=800.58 ps=800.58
XRT2 ts2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=14.23

* input pair
* lvt for a low VGS. The standard device's sources sit 0.13 V lower and
* leave no room for the tails at ss_cold.
XMIP dp VINP sp VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=4 nf=1 ad=87 as=87 pd=600.58 ps=600.58
XMIN dn VINN sn VSS sky130_fd_pr__nfet_01v8_lvt w=300 l=4 nf=1 ad=87 as=87 pd=600.58 ps=600.58
* 14.3k: with 2/gm and the body effect, Gm is 104 uA/V (v2i_dc, tt), which
* with the drawn VCO's slope gives KV near 250 MHz/V
XRDG sp sn VSS sky130_fd_pr__res_high_po w=1.41 l=59.9

* fold, VINP side
* W=1000 L=2 for a low VSG, which sets the pair's drain at ss_cold
* 3.8k: 0.17 V at 45 uA, the most the pair's drain allows at ss_cold
XRFP fsp VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=15.2
XMFP dp dp fsp VDDA sky130_fd_pr__pfet_01v8_lvt w=1000 l=2 nf=1 ad=290 as=290 pd=2000.58 ps=2000.58
* IOP source
XROP osp VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=15.2
XMOP IOP dp osp VDDA sky130_fd_pr__pfet_01v8_lvt w=1000 l=2 nf=1 ad=290 as=290 pd=2000.58 ps=2000.58
* IFP copy, 0.57 of the branch
* IFF = 2 I2 KV / fCLK per volt, 0.575 of the change in IOP at 250 MHz/V.
* The copy resistor's length sets it, since the degeneration sets the current
* (v2i_dc reads 0.570 at tt).
XRCP csp VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=27.66
XMCP IFP dp csp VDDA sky130_fd_pr__pfet_01v8_lvt w=526 l=2 nf=1 ad=152.54 as=152.54 pd=1052.58 ps=1052.58

* fold, VINN side
XRFN fsn VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=15.2
XMFN dn dn fsn VDDA sky130_fd_pr__pfet_01v8_lvt w=1000 l=2 nf=1 ad=290 as=290 pd=2000.58 ps=2000.58
* turn into the NMOS mirror
XRTN tsn VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=15.2
XMTN nd dn tsn VDDA sky130_fd_pr__pfet_01v8_lvt w=1000 l=2 nf=1 ad=290 as=290 pd=2000.58 ps=2000.58
* IFN copy, 0.57 of the branch
XRCN csn VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=27.66
XMCN IFN dn csn VDDA sky130_fd_pr__pfet_01v8_lvt w=526 l=2 nf=1 ad=152.54 as=152.54 pd=1052.58 ps=1052.58

* NMOS mirror, sinks the VINN branch from IOP
* lvt keeps the diode's gate low enough for XMTN at ss_cold
* 7.8k: 0.35 V at 45 uA
* Its gate pole is on IOP's VINN half only, not on IFF. At W=400 L=8 about
* 53 pF of gate put it near 1 MHz and IFF led IOP by 17 deg at 1 MHz
* (v2i_ac, tt). W=100 L=2 keeps W/L and moves it to about 14 MHz.
XMND nd nd nds VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XRND nds VSS VSS sky130_fd_pr__res_high_po w=1.41 l=32.57
XMNO IOP nd nos VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=2 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XRNO nos VSS VSS sky130_fd_pr__res_high_po w=1.41 l=32.57

.ends v2i

* wacringadc v2i: degenerated NMOS pair folded onto lvt PMOS mirrors

.subckt v2i VINP VINN IOP IFP IFN NB VDDA VSS

* tail reference
* NB sinks would need 0.6 V at the pair's sources, which sit near 0.25 V at
* ss_cold. The tails therefore copy a local replica tail with only 60 mV of
* degeneration, fed from NB through a degenerated PMOS turn. The chain runs at
* the full 50 uA because its noise reaches IOP as common mode, and at 10 uA
* with a 1:5 copy it was the largest term in the path.
* five NB units, copy the master's density
XMRN prefp NB rsrc VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* five 30k units in parallel, so the ratio holds despite end resistance
XRRN1 rsrc VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.6
* 30k unit
XRRN2 rsrc VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.6
* 30k unit
XRRN3 rsrc VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.6
* 30k unit
XRRN4 rsrc VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.6
* 30k unit
XRRN5 rsrc VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.6
* 2k: 0.1 V at 50 uA, all the NB units' drain allows
XRRP rpsrc VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=8.6
* W=160 L=4: low VSG so the NB units keep their margin at ss_cold
XMRP prefp prefp rpsrc VDDA sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
* matched to XRRP
XRRO rosrc VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=8.6
* PMOS turn output, 50 uA into the replica
XMRO tgate prefp rosrc VDDA sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
* replica tail, diode connected
XMTR tgate tgate tsrc VSS sky130_fd_pr__nfet_01v8 w=600 l=8 nf=1 ad=174 as=174 pd=1200.58 ps=1200.58
* matched to the tail resistors
XRTR tsrc VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.85

* tails
* W=600 L=8: 50 uA near weak inversion, vdsat about 70 mV at ss_cold
XMT1 sp tgate ts1 VSS sky130_fd_pr__nfet_01v8 w=600 l=8 nf=1 ad=174 as=174 pd=1200.58 ps=1200.58
* 1.2k: 60 mV at 50 uA, all the headroom allows
XRT1 ts1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.85
* matched to XMT1
XMT2 sn tgate ts2 VSS sky130_fd_pr__nfet_01v8 w=600 l=8 nf=1 ad=174 as=174 pd=1200.58 ps=1200.58
* matched to XRT1
XRT2 ts2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.85

* input pair
* W=320 L=2: low VGS so the sources stay clear of the tails
XMIP dp VINP sp VSS sky130_fd_pr__nfet_01v8 w=320 l=2 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
* matched to XMIP
XMIN dn VINN sn VSS sky130_fd_pr__nfet_01v8 w=320 l=2 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
* 1.7k Rdeg: body effect and 2/gm bring Reff to about 4.3k at tt
XRDG sp sn VSS sky130_fd_pr__res_high_po w=1.41 l=7.3

* fold, VINP side
* 0.8k: 77 mV at the 96 uA of a +200 mV input, all that IOP's headroom allows
XRFP fsp VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=3.3
* W=400 L=4: low VSDSAT at 96 uA, so IOP stays saturated with IV at 1.31 V
XMFP dp dp fsp VDDA sky130_fd_pr__pfet_01v8_lvt w=400 l=4 nf=1 ad=116 as=116 pd=800.58 ps=800.58

* IOP output, 1:1
* matched to XRFP
XROP osp VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=3.3
* matched to XMFP
XMOP IOP dp osp VDDA sky130_fd_pr__pfet_01v8_lvt w=400 l=4 nf=1 ad=116 as=116 pd=800.58 ps=800.58

* IFP copy, 0.128 of the branch
* IFF must be 2 I2 KV / fCLK per volt, which with KV = 250 MHz/V from
* 232 uA/V of IOP is 0.255 dI, so each copy carries 0.128 of its branch.
* The length is set by simulation because the fold resistor's ends weigh more.
XRCP csp VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=34.2
* 0.128 x XMFP
XMCP IFP dp csp VDDA sky130_fd_pr__pfet_01v8_lvt w=51.2 l=4 nf=1 ad=14.85 as=14.85 pd=102.98 ps=102.98

* fold, VINN side
* matched to XRFP
XRFN fsn VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=3.3
* matched to XMFP, keeps both pair drains at one level
XMFN dn dn fsn VDDA sky130_fd_pr__pfet_01v8_lvt w=400 l=4 nf=1 ad=116 as=116 pd=800.58 ps=800.58

* IFN copy, 0.128 of the branch
* matched to XRCP
XRCN csn VDDA VSS sky130_fd_pr__res_high_po w=1.41 l=34.2
* 0.128 x XMFN
XMCN IFN dn csn VDDA sky130_fd_pr__pfet_01v8_lvt w=51.2 l=4 nf=1 ad=14.85 as=14.85 pd=102.98 ps=102.98

.ends v2i

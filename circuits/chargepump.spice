* wacringadc chargepump: two steered pumps, IFF and the MIM integrator

.subckt chargepump UP UPB BIT BITB IFP IFN EN NB PB VINT VREF VDDA VSS

* pump references
* The pumps run from local wide-device references instead of NB and PB
* mirrors. NB sinks need 0.6 V and PB sources 0.35 V at ss_cold, which
* leaves no room for VINT to swing 0.6 V around VREF.
* NB unit, 10 uA into the PMOS reference
XMBN pref NB bsrc VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 30k: NB unit degeneration
XRBN bsrc VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.6
* 10.9k: 0.11 V at 10 uA, for matching
XRPR prs VDDA VSS sky130_fd_pr__res_high_po w=0.35 l=10
* W/L=5: low vdsat so sources reach VINT = 1.1 V at ss_cold
XMPR pref pref prs VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* PMOS copy feeding the NMOS reference, so up and down share one current
XRPC pcs VDDA VSS sky130_fd_pr__res_high_po w=0.35 l=10
* matched to XMPR
XMPC nref pref pcs VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* W/L=5: sinks work down to VINT = 0.5 V at ss_cold
XMNR nref nref nrs VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 15.9k: 0.16 V at 10 uA
XRNR nrs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15

* CP1 current sources
* 1.13 x XMPR, trimmed up 1% for the NMOS copy's small excess
XMU1 xp1 pref u1s VDDA sky130_fd_pr__pfet_01v8_lvt w=22.8 l=4 nf=1 ad=6.612 as=6.612 pd=46.18 ps=46.18
* 9.7k, near XRPR's 10.9k / 1.13, since the head does not scale
XRU1 u1s VDDA VSS sky130_fd_pr__res_high_po w=0.35 l=8.8
* 1 x XMNR: 10 uA
XMD1 xn1 nref d1s VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* matched to XRNR
XRD1 d1s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15

* CP2 current sources
* 1.2 x XMPR: 12 uA
XMU2 xp2 pref u2s VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 9.3k, near XRPR's 10.9k / 1.2
XRU2 u2s VDDA VSS sky130_fd_pr__res_high_po w=0.35 l=8.33
* 1.2 x XMNR: 12 uA
XMD2 xn2 nref d2s VSS sky130_fd_pr__nfet_01v8 w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 13.4k, near XRNR's 15.9k / 1.2
XRD2 d2s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=12.5

* steering held on the dummies while EN is low
* In reset UP is low and BIT high, which left CP1's source and CP2's sink on
* VINT. Their current ran through the clamp into VREF and moved it by 0.3 to
* 0.5 V, so the loop started far from VREF. CP1's sink and CP2's source
* already sit on their dummies in reset.
XGU1P su1 UPB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGU1Q su1 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGU1N su1 UPB gu1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGU1M gu1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGV1P sv1 su1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGV1N sv1 su1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGU2P su2 BITB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGU2Q su2 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGU2N su2 BITB gu2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGU2M gu2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGV2P sv2 su2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGV2N sv2 su2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGE2P se2 BIT VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGE2Q se2 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGE2N se2 BIT ge2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGE2M ge2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGD2P sd2 se2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGD2N sd2 se2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CP1 steering
* Small switches for little injection. When VINT is above the on switch's
* gate drive the switch runs as a cascode, which only raises Rout.
XSD1 VINT UP xn1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy side of XSD1
XSE1 dumn UPB xn1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt: a pfet_01v8 switch would hold xp1 above 1.3 V at ss_cold
XSU1 VINT su1 xp1 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy side of XSU1
XSV1 dump sv1 xp1 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CP2 steering
XSD2 VINT sd2 xn2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy side of XSD2
XSE2 dumn se2 xn2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt, as XSU1
XSU2 VINT su2 xp2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy side of XSU2
XSV2 dump sv2 xp2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy loads
* The steered-off currents go into diodes that sit near VREF, so the switch
* nodes move little when a pump changes side and no average current lands on
* VREF, whose divider could not absorb it.
* sinks' dummy, VDDA minus one lvt VSG
XMDN dumn dumn VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* sources' dummy, one NMOS VGS
XMDP dump dump VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IFF
* IFP arrives as a current, so it joins VINT through a short resistor
XRIF IFP VINT VSS sky130_fd_pr__res_high_po w=1.41 l=2
* IFN diode, L=8 for a high Rout at VINT
* W=32 keeps IFN low enough for the V-to-I's IFN copy at ss_cold, which now
* carries about 23 uA
XMFD IFN IFN fds VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 7.4k: 0.17 V at 23 uA
XRFD fds VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6.5
* 1:1 sink from VINT
XMFO VINT IFN fos VSS sky130_fd_pr__nfet_01v8 w=32 l=8 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* matched to XRFD
XRFO fos VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6.5

* EN clamp
* minimum inverter for the clamp's NMOS gate
XMEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2x for a balanced edge
XMEP enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* transmission gate, a few kOhm so the pumps move VINT by under 50 mV
XMCN VINT enb VREF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt: still on at VREF = 0.8 V and ss_cold
XMCP VINT EN VREF VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VREF divider, VDDA/2
* 45.5k each: 20 uA at 1.8 V
XRRT VDDA VREF VSS sky130_fd_pr__res_high_po w=0.35 l=44.8
* matched to XRRT
XRRB VREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=44.8
* 2 pF decoupling, takes the clamp's and the quantizer's kicks
XCRF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* integrator, 2 x 1 pF
XCI1 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* second half
XCI2 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends chargepump

* wacringadc vco: three-stage replica-biased ring with the trim DAC in its tails

.subckt vco IV TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN CKV NB VDDA VDDD VSS

* summing master
XMM IV IV sm VSS sky130_fd_pr__nfet_01v8 w=195 l=8 nf=1 ad=56.55 as=56.55 pd=390.58 ps=390.58 $ 39 units of 5 um at 0.51 uA/um keep IV near 1.1 V at ss_cold
XRM sm VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2.05 $ 3 kOhm, 0.3 V at 100 uA, the unit resistor over 39

* base current, 50 uA into IV
XMBN bd NB sbn VSS sky130_fd_pr__nfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NB unit times 2.5 sinks 25 uA
XRBN sbn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=11.09 $ 12 kOhm, the 30 kOhm master resistor over 2.5
XMBD bd bd sbd VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ W=200 for a low VSDSAT, so the copies stay saturated with IV at 1.32 V (ss_cold, +200 mV)
XRBD VDDA sbd VSS sky130_fd_pr__res_high_po w=0.35 l=3.05 $ 4 kOhm, only 0.1 V because IV sits 0.5 V below VDDA
XMBO1 IV bd sbo1 VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ copy of the diode, 25 uA
XRBO1 VDDA sbo1 VSS sky130_fd_pr__res_high_po w=0.35 l=3.05 $ matches the diode's degeneration
XMBO2 IV bd sbo2 VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ copy of the diode, 25 uA
XRBO2 VDDA sbo2 VSS sky130_fd_pr__res_high_po w=0.35 l=3.05 $ matches the diode's degeneration

* enable inverter
XMENP enb EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, EN is static
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* replica load and VBP
XMRD vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of a load diode
XMRB vbp vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of a load bias device

* replica tail, quarter of a stage tail
XMRTF vbp IV srf VSS sky130_fd_pr__nfet_01v8 w=28.75 l=8 nf=1 ad=8.3375 as=8.3375 pd=58.08 ps=58.08 $ fixed part, 5.75 units
XRRTF srf VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.48 $ unit resistor over 5.75
XMRT0 rd0 IV sr0 VSS sky130_fd_pr__nfet_01v8 w=1.25 l=8 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ bit 0, 0.25 units
XRRT0 sr0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=469.43 $ unit resistor over 0.25
XMRS0 vbp TRIM0 rd0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, a few mV across it
XMRT1 rd1 IV sr1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=8 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ bit 1, 0.5 units
XRRT1 sr1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=234.23 $ unit resistor over 0.5
XMRS1 vbp TRIM1 rd1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, a few mV across it
XMRT2 rd2 IV sr2 VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bit 2, 1 unit
XRRT2 sr2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=116.63 $ unit resistor over 1
XMRS2 vbp TRIM2 rd2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, a few mV across it
XMRT3 rd3 IV sr3 VSS sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bit 3, 2 units
XRRT3 sr3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=57.83 $ unit resistor over 2
XMRS3 vbp TRIM3 rd3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, a few mV across it
XMRT4 rd4 IV sr4 VSS sky130_fd_pr__nfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ bit 4, 4 units
XRRT4 sr4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28.43 $ unit resistor over 4
XMRS4 vbp TRIM4 rd4 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch, a few mV across it

* stage 1 tail, the DAC
XMT1F t1 IV s1f VSS sky130_fd_pr__nfet_01v8 w=115 l=8 nf=1 ad=33.35 as=33.35 pd=230.58 ps=230.58 $ fixed part, 23 units, m = 0.6
XRT1F s1f VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4.14 $ unit resistor over 23
XMT10 t1d0 IV s1b0 VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bit 0, 1 unit
XRT10 s1b0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=116.63 $ unit resistor over 1
XMS10 t1 TRIM0 t1d0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch width follows the bit weight
XMT11 t1d1 IV s1b1 VSS sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bit 1, 2 units
XRT11 s1b1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=57.83 $ unit resistor over 2
XMS11 t1 TRIM1 t1d1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch width follows the bit weight
XMT12 t1d2 IV s1b2 VSS sky130_fd_pr__nfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ bit 2, 4 units
XRT12 s1b2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28.43 $ unit resistor over 4
XMS12 t1 TRIM2 t1d2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch width follows the bit weight
XMT13 t1d3 IV s1b3 VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ bit 3, 8 units
XRT13 s1b3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=13.73 $ unit resistor over 8
XMS13 t1 TRIM3 t1d3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ switch width follows the bit weight
XMT14 t1d4 IV s1b4 VSS sky130_fd_pr__nfet_01v8 w=80 l=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ bit 4, 16 units
XRT14 s1b4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6.38 $ unit resistor over 16
XMS14 t1 TRIM4 t1d4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ switch width follows the bit weight
XME1 c1 EN t1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 30 mV at 140 uA, on only with EN
XMED1 VDDA enb t1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the tail while EN is low, so the tail stays saturated and IV is not kicked

* stage 2 tail, the DAC
XMT2F t2 IV s2f VSS sky130_fd_pr__nfet_01v8 w=115 l=8 nf=1 ad=33.35 as=33.35 pd=230.58 ps=230.58 $ fixed part, 23 units, m = 0.6
XRT2F s2f VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4.14 $ unit resistor over 23
XMT20 t2d0 IV s2b0 VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bit 0, 1 unit
XRT20 s2b0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=116.63 $ unit resistor over 1
XMS20 t2 TRIM0 t2d0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch width follows the bit weight
XMT21 t2d1 IV s2b1 VSS sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bit 1, 2 units
XRT21 s2b1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=57.83 $ unit resistor over 2
XMS21 t2 TRIM1 t2d1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch width follows the bit weight
XMT22 t2d2 IV s2b2 VSS sky130_fd_pr__nfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ bit 2, 4 units
XRT22 s2b2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28.43 $ unit resistor over 4
XMS22 t2 TRIM2 t2d2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch width follows the bit weight
XMT23 t2d3 IV s2b3 VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ bit 3, 8 units
XRT23 s2b3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=13.73 $ unit resistor over 8
XMS23 t2 TRIM3 t2d3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ switch width follows the bit weight
XMT24 t2d4 IV s2b4 VSS sky130_fd_pr__nfet_01v8 w=80 l=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ bit 4, 16 units
XRT24 s2b4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6.38 $ unit resistor over 16
XMS24 t2 TRIM4 t2d4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ switch width follows the bit weight
XME2 c2 EN t2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 30 mV at 140 uA, on only with EN
XMED2 VDDA enb t2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the tail while EN is low, so the tail stays saturated and IV is not kicked

* stage 3 tail, the DAC
XMT3F t3 IV s3f VSS sky130_fd_pr__nfet_01v8 w=115 l=8 nf=1 ad=33.35 as=33.35 pd=230.58 ps=230.58 $ fixed part, 23 units, m = 0.6
XRT3F s3f VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4.14 $ unit resistor over 23
XMT30 t3d0 IV s3b0 VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bit 0, 1 unit
XRT30 s3b0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=116.63 $ unit resistor over 1
XMS30 t3 TRIM0 t3d0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch width follows the bit weight
XMT31 t3d1 IV s3b1 VSS sky130_fd_pr__nfet_01v8 w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bit 1, 2 units
XRT31 s3b1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=57.83 $ unit resistor over 2
XMS31 t3 TRIM1 t3d1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch width follows the bit weight
XMT32 t3d2 IV s3b2 VSS sky130_fd_pr__nfet_01v8 w=20 l=8 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ bit 2, 4 units
XRT32 s3b2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28.43 $ unit resistor over 4
XMS32 t3 TRIM2 t3d2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ switch width follows the bit weight
XMT33 t3d3 IV s3b3 VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ bit 3, 8 units
XRT33 s3b3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=13.73 $ unit resistor over 8
XMS33 t3 TRIM3 t3d3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ switch width follows the bit weight
XMT34 t3d4 IV s3b4 VSS sky130_fd_pr__nfet_01v8 w=80 l=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ bit 4, 16 units
XRT34 s3b4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=6.38 $ unit resistor over 16
XMS34 t3 TRIM4 t3d4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ switch width follows the bit weight
XME3 c3 EN t3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 30 mV at 140 uA, on only with EN
XMED3 VDDA enb t3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the tail while EN is low, so the tail stays saturated and IV is not kicked

* stage 1 (inputs crossed)
XMA1 o1n o3n c1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a low VGS, which leaves the tail its headroom at ss_cold
XMB1 o1p o3p c1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches its partner
XML1nD o1n o1n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, so overdrive sets most of the swing and the corner spread is smaller
XML1nB o1n vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode, for a symmetric I-V
XML1pD o1p o1p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, so overdrive sets most of the swing and the corner spread is smaller
XML1pB o1p vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode, for a symmetric I-V
XC1 o1p o1n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF across the outputs puts code 16 near 237 MHz at tt

* stage 2
XMA2 o2n o1p c2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a low VGS, which leaves the tail its headroom at ss_cold
XMB2 o2p o1n c2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches its partner
XML2nD o2n o2n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, so overdrive sets most of the swing and the corner spread is smaller
XML2nB o2n vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode, for a symmetric I-V
XML2pD o2p o2p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, so overdrive sets most of the swing and the corner spread is smaller
XML2pB o2p vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode, for a symmetric I-V
XC2 o2p o2n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF across the outputs puts code 16 near 237 MHz at tt

* stage 3
XMA3 o3n o2p c3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for a low VGS, which leaves the tail its headroom at ss_cold
XMB3 o3p o2n c3 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches its partner
XML3nD o3n o3n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, so overdrive sets most of the swing and the corner spread is smaller
XML3nB o3n vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode, for a symmetric I-V
XML3pD o3p o3p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, so overdrive sets most of the swing and the corner spread is smaller
XML3pB o3p vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode, for a symmetric I-V
XC3 o3p o3n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 fF across the outputs puts code 16 near 237 MHz at tt

* start kick
XMK o1p enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds one side of stage 1 low while EN is low

* differential to CMOS
XMXA xa o3p xs VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for speed at 400 MHz
XMXB xb o3n xs VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches its partner
XMXT xs NB sxt VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ NB unit times 3, 30 uA
XRXT sxt VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.08 $ 10 kOhm, the master resistor over 3
XMXPA xa xa VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode at 15 uA
XMXPB xb xb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode at 15 uA
XMXPO xo xb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies side b up into the output
XMXPM xm xa VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies side a into the NMOS mirror
XMXNM xm xm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
XMXNO xo xm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the output down with side a
XMI1P xi xo VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sharpens the edge
XMI1N xi xo VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the edge
XMI2P CKV xi VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the divider input
XMI2N CKV xi VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the divider input

.ends vco

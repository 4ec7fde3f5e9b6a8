* wacringadc vco: three-stage ring, replica-biased loads, the trim DAC in its tails

* DAC unit, tail device over its own degeneration
* The resistor is two straight segments, as drawn, so the schematic and the
* extracted netlist carry the same heads.
.subckt vco_unit D G VSS
XM D G s VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ lvt keeps IV low at ss_cold; short, so 274 gates load the mirror with about 6 pF
XR1 s m VSS sky130_fd_pr__res_high_po w=0.35 l=22.5 $ 46k in all, 0.12 V at the 2.58 uA of code 16, all the cascode leaves
XR2 m VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
.ends vco_unit

* 5-bit DAC: 23 fixed units and 1 to 16 switched units
.subckt vco_dac T TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IV VSS
* fixed part
XF01 T IV VSS vco_unit
XF02 T IV VSS vco_unit
XF03 T IV VSS vco_unit
XF04 T IV VSS vco_unit
XF05 T IV VSS vco_unit
XF06 T IV VSS vco_unit
XF07 T IV VSS vco_unit
XF08 T IV VSS vco_unit
XF09 T IV VSS vco_unit
XF10 T IV VSS vco_unit
XF11 T IV VSS vco_unit
XF12 T IV VSS vco_unit
XF13 T IV VSS vco_unit
XF14 T IV VSS vco_unit
XF15 T IV VSS vco_unit
XF16 T IV VSS vco_unit
XF17 T IV VSS vco_unit
XF18 T IV VSS vco_unit
XF19 T IV VSS vco_unit
XF20 T IV VSS vco_unit
XF21 T IV VSS vco_unit
XF22 T IV VSS vco_unit
XF23 T IV VSS vco_unit

* bit 0
XB0U01 D0 IV VSS vco_unit

* bit 1
XB1U01 D1 IV VSS vco_unit
XB1U02 D1 IV VSS vco_unit

* bit 2
XB2U01 D2 IV VSS vco_unit
XB2U02 D2 IV VSS vco_unit
XB2U03 D2 IV VSS vco_unit
XB2U04 D2 IV VSS vco_unit

* bit 3
XB3U01 D3 IV VSS vco_unit
XB3U02 D3 IV VSS vco_unit
XB3U03 D3 IV VSS vco_unit
XB3U04 D3 IV VSS vco_unit
XB3U05 D3 IV VSS vco_unit
XB3U06 D3 IV VSS vco_unit
XB3U07 D3 IV VSS vco_unit
XB3U08 D3 IV VSS vco_unit

* bit 4
XB4U01 D4 IV VSS vco_unit
XB4U02 D4 IV VSS vco_unit
XB4U03 D4 IV VSS vco_unit
XB4U04 D4 IV VSS vco_unit
XB4U05 D4 IV VSS vco_unit
XB4U06 D4 IV VSS vco_unit
XB4U07 D4 IV VSS vco_unit
XB4U08 D4 IV VSS vco_unit
XB4U09 D4 IV VSS vco_unit
XB4U10 D4 IV VSS vco_unit
XB4U11 D4 IV VSS vco_unit
XB4U12 D4 IV VSS vco_unit
XB4U13 D4 IV VSS vco_unit
XB4U14 D4 IV VSS vco_unit
XB4U15 D4 IV VSS vco_unit
XB4U16 D4 IV VSS vco_unit

* bit switches
XS0 T TRIM0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch widths follow the bit weight
XS1 T TRIM1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2 T TRIM2 D2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS3 T TRIM3 D3 VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XS4 T TRIM4 D4 VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=1 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
.ends vco_dac

.subckt vco IV TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN CKV NB VDDA VDDD VSS

* summing master, 58 units
* IV sits 0.15 V above the units' gates, and the tail cascodes take their gates
* from it, so the DAC units keep about 0.4 V on their drains.
XRX IV ivg VSS sky130_fd_pr__res_high_po w=1.41 l=4 $ about 1k, 0.15 V at 150 uA
XM01 ivg ivg VSS vco_unit
XM02 ivg ivg VSS vco_unit
XM03 ivg ivg VSS vco_unit
XM04 ivg ivg VSS vco_unit
XM05 ivg ivg VSS vco_unit
XM06 ivg ivg VSS vco_unit
XM07 ivg ivg VSS vco_unit
XM08 ivg ivg VSS vco_unit
XM09 ivg ivg VSS vco_unit
XM10 ivg ivg VSS vco_unit
XM11 ivg ivg VSS vco_unit
XM12 ivg ivg VSS vco_unit
XM13 ivg ivg VSS vco_unit
XM14 ivg ivg VSS vco_unit
XM15 ivg ivg VSS vco_unit
XM16 ivg ivg VSS vco_unit
XM17 ivg ivg VSS vco_unit
XM18 ivg ivg VSS vco_unit
XM19 ivg ivg VSS vco_unit
XM20 ivg ivg VSS vco_unit
XM21 ivg ivg VSS vco_unit
XM22 ivg ivg VSS vco_unit
XM23 ivg ivg VSS vco_unit
XM24 ivg ivg VSS vco_unit
XM25 ivg ivg VSS vco_unit
XM26 ivg ivg VSS vco_unit
XM27 ivg ivg VSS vco_unit
XM28 ivg ivg VSS vco_unit
XM29 ivg ivg VSS vco_unit
XM30 ivg ivg VSS vco_unit
XM31 ivg ivg VSS vco_unit
XM32 ivg ivg VSS vco_unit
XM33 ivg ivg VSS vco_unit
XM34 ivg ivg VSS vco_unit
XM35 ivg ivg VSS vco_unit
XM36 ivg ivg VSS vco_unit
XM37 ivg ivg VSS vco_unit
XM38 ivg ivg VSS vco_unit
XM39 ivg ivg VSS vco_unit
XM40 ivg ivg VSS vco_unit
XM41 ivg ivg VSS vco_unit
XM42 ivg ivg VSS vco_unit
XM43 ivg ivg VSS vco_unit
XM44 ivg ivg VSS vco_unit
XM45 ivg ivg VSS vco_unit
XM46 ivg ivg VSS vco_unit
XM47 ivg ivg VSS vco_unit
XM48 ivg ivg VSS vco_unit
XM49 ivg ivg VSS vco_unit
XM50 ivg ivg VSS vco_unit
XM51 ivg ivg VSS vco_unit
XM52 ivg ivg VSS vco_unit
XM53 ivg ivg VSS vco_unit
XM54 ivg ivg VSS vco_unit
XM55 ivg ivg VSS vco_unit
XM56 ivg ivg VSS vco_unit
XM57 ivg ivg VSS vco_unit
XM58 ivg ivg VSS vco_unit

* base current, 150 uA into IV
XMBN bd NB sbn VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ five NB units, 50 uA
XRBN sbn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.7 $ 30k over 5
XMBD bd bd sbd VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ wide for a low VSDSAT, so the copies stay saturated with IV at 1.1 V
XRBD VDDA sbd VSS sky130_fd_pr__res_high_po w=1.41 l=8 $ 2k, 0.1 V at 50 uA
XMBO1 IV bd sbo1 VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ three copies of the diode, 150 uA in all
XRBO1 VDDA sbo1 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XMBO2 IV bd sbo2 VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XRBO2 VDDA sbo2 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XMBO3 IV bd sbo3 VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XRBO3 VDDA sbo3 VSS sky130_fd_pr__res_high_po w=1.41 l=8

* enable inverter
XMENP enb EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* swing reference, VL = VDDA - VSW
XMWN vl NB swn VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two NB units, 20 uA
XRWN swn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=14.6
XRW VDDA vl VSS sky130_fd_pr__res_high_po w=0.35 l=36.5 $ 37k: VSW = 0.75 V, 0.2 V above the largest lvt |VTP|
XCW VDDA vl sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds VL to VDDA at the ring frequency

* amplifier tail reference
XMPN pl NB spn VSS sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRPN spn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=29.6
XMPL pl pl VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PB-like reference, the VCO has no PB pin

* replica, one side of a stage at full current
XRK mrep IV trep VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ matches a stage's cascode
XRE crep VDDA mrep VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the enable switch of a stage
XRT trep TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ivg VSS vco_dac
XRA vrep VDDA crep VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ gate at the stage's high level, so the whole tail flows through this side
XRLD vrep vrep VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRLB vrep vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* swing amplifier, VBP follows the replica's low level
XMAT at pl VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA
XMAP am vrep at VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS pair, its inputs sit 0.75 V below VDDA
XMAN vbp vl at VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMAD am am VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAO vbp am VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP VDDA vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole of the replica loop, and a filter on the load gates

* stage 1
XK1 m1 IV t1 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ cascode, keeps the DAC's rail capacitance off the pair's sources
XE1 c1 EN m1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on only with EN
XED1 VDDA enb m1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the tail while EN is low, so the tail stays saturated and IV is not kicked
XT1 t1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ivg VSS vco_dac
XA1 o1n o3n c1 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide, near weak inversion, switches fully within part of the swing at ss_cold; lvt lifts the common source for the cascode
XB1 o1p o3p c1 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XL1nD o1n o1n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode half, small so the bias device carries most of the current
XL1nB o1n vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias device, the replica sets its gate
XL1pD o1p o1p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1pB o1p vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1 o1p o1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 75 fF across the outputs puts the drawn ring near 225 MHz at code 16, tt

* stage 2
XK2 m2 IV t2 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XE2 c2 EN m2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XED2 VDDA enb m2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT2 t2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ivg VSS vco_dac
XA2 o2n o1p c2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XB2 o2p o1n c2 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XL2nD o2n o2n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2nB o2n vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2pD o2p o2p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2pB o2p vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 o2p o2n sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* stage 3
XK3 m3 IV t3 VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XE3 c3 EN m3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XED3 VDDA enb m3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT3 t3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ivg VSS vco_dac
XA3 o3n o2p c3 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XB3 o3p o2n c3 VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XL3nD o3n o3n VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3nB o3n vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3pD o3p o3p VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3pB o3p vbp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC3 o3p o3n sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* start kick
XMK o1p enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* differential to CMOS
* The mirrors' offset sets where the output crosses; with minimum devices one
* mismatch sample held CKV high at code 16 on the drawn core.
XMXA xa o3p xs VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the first cut's area, for matching
XMXB xb o3n xs VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXT xs NB sxt VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six NB units in W/L, 60 uA for 400 MHz at ss_cold; short, so that its gate charge, which changes as the tail drops into triode at enable, stays off NB
XRXT sxt VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4.35 $ 5k, the master resistor over 6
XMXPA xa xa VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXPB xb xb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXPO xo xb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXPM xm xa VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXNM xm xm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXNO xo xm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* first inverter, AC coupled and biased at its own threshold
* xo crosses wherever the mirrors' offset puts it, and at 340 MHz it no longer
* swings to the rails, so a DC-coupled inverter missed edges in two mismatch
* samples. The feedback resistor holds the inverter at its threshold.
XCC xo xin sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, passes 100 MHz and up
XRF xi xin VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k, with XCC a corner near 16 MHz
XMI1P xi xin VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1N xi xin VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2P CKV xi VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2N CKV xi VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends vco

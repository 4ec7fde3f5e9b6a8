* wacringadc vco: three-stage ring, replica-biased loads, the trim DAC in its tails

* DAC unit, tail device over its own degeneration
* The resistor is two straight segments, as drawn, so the schematic and the
* extracted netlist carry the same heads.
.subckt vco_unit D G VSS
XM D G s VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=2 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ lvt keeps IV low at ss_cold; short, so the DAC and master gates load the mirror with about 6 pF
XR1 s m VSS sky130_fd_pr__res_high_po w=0.35 l=22.5 $ 46.7k in all, 0.11 V at tt's 2.3 uA a unit, all the cascode leaves
XR2 m VSS VSS sky130_fd_pr__res_high_po w=0.35 l=22.5
.ends vco_unit

* fixed part of the DAC and summing master as wide devices
* Both are drawn 10 % narrower than their units' total width, and keep the
* units' degeneration drop. The kit bins the lvt device by width, so at full
* width a 1.25 um unit with 0.45 V on its drain copied 9 % less than its share
* of the master at tt (12 % at ss_cold, 6 % at ff_hot). Narrowed, it copies 5 %
* less at tt (9 % at ss_cold, 1 % at ff_hot), a fixed half still copies its
* share within 1.6 %, and code 16 runs at 226 MHz at tt rather than 220 MHz.
.subckt vco_fixed D G VSS
XM D G s VSS sky130_fd_pr__nfet_01v8_lvt w=12.94 l=2 nf=1 ad=3.753 as=3.753 pd=26.46 ps=26.46 $ 11.5 units, 10 % narrow
XR1 s VSS VSS sky130_fd_pr__res_high_po w=1.41 l=16.42 $ 4.06k, the unit's 46.7k over 11.5
.ends vco_fixed

.subckt vco_master D G VSS
XM D G s VSS sky130_fd_pr__nfet_01v8_lvt w=16.31 l=2 nf=1 ad=4.73 as=4.73 pd=33.2 ps=33.2 $ 14.5 units, 10 % narrow
XR1 s VSS VSS sky130_fd_pr__res_high_po w=1.41 l=12.78 $ 3.22k, the unit's 46.7k over 14.5
.ends vco_master

* 5-bit DAC: a fixed part of 23 units and 1 to 16 switched units
.subckt vco_dac T TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IV VSS
* fixed part, two halves drawn on either side of the array
XF1 T IV VSS vco_fixed
XF2 T IV VSS vco_fixed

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

* summing master, 58 units in four parts
* IV sits 0.17 V above the master's gate at tt, and the tail cascodes take their gates
* from it, so the DAC keeps about 0.4 V on its drains.
XRX IV ivg VSS sky130_fd_pr__res_high_po w=1.41 l=4 $ 1.2k
XM1 ivg ivg VSS vco_master
XM2 ivg ivg VSS vco_master
XM3 ivg ivg VSS vco_master
XM4 ivg ivg VSS vco_master

* base current, 141 uA into IV at tt
XMBN bd NB sbn VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ five NB units, 47 uA at tt
XRBN sbn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5.7 $ 6.6k; the heads keep it above the NB unit's 30k over 5
XMBD bd bd sbd VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ wide for a low VSDSAT, so the copies stay saturated with IV at 1.1 V
XRBD VDDA sbd VSS sky130_fd_pr__res_high_po w=1.41 l=8 $ 2.1k, 0.1 V at 47 uA
XMBO1 IV bd sbo1 VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=1 ad=58 as=58 pd=400.58 ps=400.58 $ three copies of the diode
XRBO1 VDDA sbo1 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XMBO2 IV bd sbo2 VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XRBO2 VDDA sbo2 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XMBO3 IV bd sbo3 VDDA sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XRBO3 VDDA sbo3 VSS sky130_fd_pr__res_high_po w=1.41 l=8

* enable inverter
XMENP enb EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* swing reference, VL = VDDA - VSW
* The ring runs about as VSW^-2, so VSW is an NMOS's VGS times a resistor ratio
* rather than R IREF, which moved it 14 % with the resistor corner. XMWN copies
* XMWB's VGS onto XRWN, since XMWA and XMWN run at one density and source level.
XMWP swg pl VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA from the tail reference
XMWA swg swg swd VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMWB swd swd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 0.51 V at tt, falling 0.5 mV/K
XMWN vl swg swn VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ twice XMWA, 20 uA
XRWN swn VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24.8
XRW VDDA vl VSS sky130_fd_pr__res_high_po w=0.35 l=36.5 $ VSW 0.74 V at tt, 0.81 V at ss_cold and 0.68 V at ff_hot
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
* The tail copies the summing master rather than NB. An NB copy needs about
* 0.5 V at ss_cold, more than the pair's common source leaves it, while the
* master's density and 0.11 V of degeneration need about 0.25 V. Its current
* follows IV, and so the ring's frequency.
XMXA xa o3p xs VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four times the first cut's area, for matching
XMXB xb o3n xs VSS sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMXT xs ivg sxt VSS sky130_fd_pr__nfet_01v8_lvt w=11.25 l=2 nf=1 ad=3.263 as=3.263 pd=23.08 ps=23.08 $ ten units at the master's density, 24.6 uA at tt; at ss_cold CKV drops edges at the top codes, above any code the search visits there
XRXT sxt VSS VSS sky130_fd_pr__res_high_po w=1.41 l=19.04 $ 4.66k, the unit's 46.7k over 10
XMXPA xa xa VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXPB xb xb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXPO xo xb VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXPM xm xa VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXNM xm xm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXNO xo xm VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* first inverter, AC coupled and biased at its own threshold
* xo crosses wherever the mirrors' offset puts it, and at 340 MHz it no longer
* swings to the rails, so a DC-coupled inverter missed edges in two mismatch
* samples. The feedback resistor holds the inverter at its threshold. It sits
* across the inverter's gain of about 12, so the small-signal corner with XCC
* is near 175 MHz at tt (155 MHz at ss_cold), not the 16 MHz of XRF and XCC
* alone. Code 0 at 110 MHz still passes, as xo then swings close to the rails
* and drives the inverter well past its linear range.
XCC xo xin sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 102 fF
XRF xi xin VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100k
XMI1P xi xin VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI1N xi xin VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2P CKV xi VDDD VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2N CKV xi VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends vco

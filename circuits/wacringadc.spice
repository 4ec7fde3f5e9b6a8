* wacringadc top level: block wiring and estimated wire loads

.subckt wacringadc VINP VINN IREF CLK EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 DOUT CKV VDDA VDDD VSS

Xbias IREF NB PB VDDA VSS bias
Xv2i VINP VINN IOP IFP IFN NB VDDA VSS v2i
Xvco IOP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN CKV NB VDDA VDDD VSS vco
Xdivider CKV BIT BITB CLK EN UP UPB CLKI VDDD VSS divider
Xchargepump UP UPB BIT BITB IFP IFN EN NB PB VINT VREF VDDA VSS chargepump
Xquantizer VINT VREF CLKI EN BIT BITB DOUT NB VDDA VDDD VSS quantizer

* wire loads, at about 0.15 fF/um plus the far end's vias
* Minimum metal 2 has 0.08 fF/um to field in the kit's extraction rules, and up to
* 0.11 fF/um more to a neighbour at minimum space.
* bias lines run along the whole row of blocks, about 300 um
CNB NB VSS 45f
CPB PB VSS 30f
* v2i sits beside the summing master, about 100 um
CIOP IOP VSS 15f
* feed-forward copies cross to the charge pump, about 200 um each
CIFP IFP VSS 30f
CIFN IFN VSS 30f
* VCO buffer to divider input, about 50 um
CCKV CKV VSS 8f
* clock tree from the pin to the divider's buffer, about 150 um
CCLK CLK VSS 25f
* buffered clock to the quantizer, about 100 um
CCLKI CLKI VSS 15f
* detector outputs to the pump switches, about 100 um each
CUP UP VSS 15f
CUPB UPB VSS 15f
* decision to the pump and the modulus flop, about 150 um each
CBIT BIT VSS 22f
CBITB BITB VSS 22f
* integrator and reference to the preamp, about 60 um
CVINT VINT VSS 10f
CVREF VREF VSS 10f
* enable reaches four blocks, about 400 um
CEN EN VSS 60f
* trim bus from the pins to the DAC switches, about 100 um a bit
CT0 TRIM0 VSS 15f
CT1 TRIM1 VSS 15f
CT2 TRIM2 VSS 15f
CT3 TRIM3 VSS 15f
CT4 TRIM4 VSS 15f

.ends wacringadc

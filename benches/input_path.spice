* input-path fixture: bias, V-to-I, the VCO idle at code 21 as its load, and
* the charge pump taking IFF

* supplies and bias, the master's noise reaches IV through the VCO's base current
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
I1 0 iref 10u
XB iref nb pb vdda 0 bias

* differential input around 1.0 V, 1k per side, vin = 2 Vdp
Vcm cm 0 1.0
Vdp inps cm 0 ac 1
Edn inns cm cm inps 1
Rip inps vinp 1k
Rin inns vinn 1k

XV vinp vinn iop ifpv ifnv nb vddv 0 v2i

* ammeters: V-to-I supply, IFP and IFN at their pins
Vddv vdda vddv 0
Vifp ifpv ifp 0
Vifn ifnv ifn 0

* VCO at code 21 with EN low
* EN low steers the tails to VDDA but keeps the summing master and the base
* current biased, so IV sits where it will in conversion and the op point holds
* without the ring running.
Vsum iop iv 0
Ven en 0 0
Vt0 trim0 0 {vdd}
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}
XO iv trim0 trim1 trim2 trim3 trim4 en ckv nb vdda vddd 0 vco

* CKV load: the divider, held in reset with EN
Vclk clk 0 0
Vdbit dbit 0 0
Vdbitb dbitb 0 {vdd}
XD ckv dbit dbitb clk en dup dupb clki vddd 0 divider

* IFF into the real charge pump, VINT held near 0.95 V
Vint vint 0 0.95
Vcpen cpen 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vbit bit 0 0
Vbitb bitb 0 {vdd}
XC up upb bit bitb ifp ifn cpen nb pb vint vref vdda 0 chargepump

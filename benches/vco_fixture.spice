* VCO block fixture: bias, the V-to-I, and the divider on CKV

.param code=16 vin=0

* KLU factors the extracted VCO's matrix in a third of the default solver's time.
* ngspice has no .noise with KLU, so the noise benches stay off this fixture.
.options klu

* supplies and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vhalf half 0 {vdd/2}
I1 0 iref 10u
Xbias iref nb pb vdda 0 bias

* V-to-I, zero input unless a deck moves vin, through 1k a side
* IFP and IFN end on the integrator's level, where the charge pump holds them.
Vinp inp_source 0 {1.0 + vin/2}
Vinn inn_source 0 {1.0 - vin/2}
Rinp inp_source vinp 1k
Rinn inn_source vinn 1k
Vint vint 0 0.95
Xv2i vinp vinn iv vint vint nb vdda 0 v2i

* enable at 1 ns, so every transient starts from the kick
* An .ic on a ring node starts it too, but the first cycles then pull IV by
* 40 mV and the frequency takes 200 ns to settle.
Ven ensource 0 dc 0 pulse(0 {vdd} 1n 100p 100p 1 2)
Ren ensource en 50

* trim code, TRIM0 the least significant bit; searches alter these sources
Vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
Vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}

Xdut iv trim0 trim1 trim2 trim3 trim4 en ckv nb vdda vddd 0 vco

* CKV load: the divider, converting at density 0 with its own clock
Vclk clksource 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclk clksource clk 50
Vbit bit 0 0
Vbitb bitb 0 {vdd}
Xdivider ckv bit bitb clk en up upb clki vddd 0 divider

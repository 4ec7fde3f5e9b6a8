* converter fixture shared by the converter decks

.include $ROOT/circuits/wacringadc.spice

* KLU factors the extracted VCO's matrix in a third of the default solver's time.
* ngspice has no .noise with KLU, so the noise benches stay off this fixture.
.options klu

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vhalf half 0 {vdd/2}

* 10 uA reference into the pin
Iref 0 iref 10u

* 100 MHz clock, 100 ps edges through 50 ohm
Vclk clk_source 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclk clk_source clk 50

* enable at en_at, which each deck sets, through 50 ohm
Ven en_source 0 PULSE(0 {vdd} {en_at} 100p 100p 1 2)
Ren en_source en 50

* trim code, TRIM0 the least significant bit
Vt0 trim0 0 {vdd*(code - 2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vt3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vt4 trim4 0 {vdd*(floor(code/16) - 2*floor(code/32))}

* input through 1 kOhm a side
Rinp inp_source vinp 1k
Rinn inn_source vinn 1k

Xadc vinp vinn iref clk en trim0 trim1 trim2 trim3 trim4 dout ckv vdda vddd 0 wacringadc

* next stages: a logic input on DOUT, the calibration counter's clock pins on CKV
Cdout dout 0 10f
Cckv ckv 0 10f

.save v(en) v(clk) v(dout) v(ckv) v(half) v(xadc.xdivider.div) i(vdda) i(vddd)

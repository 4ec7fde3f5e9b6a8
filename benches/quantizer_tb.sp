quantizer testbench: decision and resolution time at VREF +/- 1 mV, and preamp gain

Vdda vdda 0 {vdd}
Vddq vddq 0 {vdd}
Vddd vddd 0 {vdd}

Iref 0 iref 10u
Xbias iref nb pb vdda 0 bias

* VREF at VDDA/2 as from the pump's divider, VINT on the integrator capacitor
Vref vref_src 0 {vdd/2}
Rref vref_src vref 1k
Cref vref 0 1p
Vint vint_src 0 PWL(0 {vdd/2+0.001} 55n {vdd/2+0.001} 55.1n {vdd/2-0.001} 115n {vdd/2-0.001} 115.1n {vdd/2+0.001})
Rint vint_src vint 1k
Cint vint 0 2p

* clock through the divider's buffer, which also loads BIT with its modulus flop
Vclk clk_src 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vckv ckv_src 0 PULSE(0 {vdd} 2.5n 50p 50p 1.95n 4n)
Rckv ckv_src ckv 50
Ven en_src 0 PULSE(0 {vdd} 5n 100p 100p 1u 2u)
Ren en_src en 1k
Xdiv ckv bit bitb clk en up upb clki vddd 0 divider

Xq vint vref clki en bit bitb dout nb vdda vddq 0 quantizer

* the top level's wire loads
Cclki clki 0 15f
Cbit bit 0 22f
Cbitb bitb 0 22f
Cdout dout 0 10f

* the charge pump as the load on BIT and BITB, on its own supply and bias
Vddp vddp 0 {vdd}
Irefp 0 irefp 10u
Xbiasp irefp nbp pbp vddp 0 bias
Iifp vddp ifp 15u
Iifn vddp ifn 15u
Vpint pint 0 {vdd/2}
Xcp up upb bit bitb ifp ifn en nbp pbp pint pref vddp 0 chargepump

.save v(clki) v(bit) v(vint) v(vref) v(xq.pre_a) v(xq.pre_b) v(vdda) i(vdda) i(vddq)

.control
tran 50p 130n

meas tran vdd_level find v(vdda) at=1n
let half = vdd_level/2

* decisions, the last of each sign
meas tran bit_high find v(bit) at=54n
meas tran bit_low find v(bit) at=114n
let bit_pos = bit_high gt half
let bit_neg = bit_low gt half
print bit_pos bit_neg

* resolution of the first decision after each sign change
* A decision that goes the wrong way leaves these at the record's end, so
* tq_ns reads several ns instead of going missing.
let bit_fall = 130n
let bit_rise = 130n
meas tran clki_neg when v(clki)=$&half rise=7
meas tran bit_fall when v(bit)=$&half fall=1 from=60n
meas tran clki_pos when v(clki)=$&half rise=13
meas tran bit_rise when v(bit)=$&half rise=1 from=120n
let tq_neg_ns = (bit_fall - clki_neg)*1e9
let tq_pos_ns = (bit_rise - clki_pos)*1e9
let tq_ns = tq_neg_ns
if tq_pos_ns gt tq_ns
  let tq_ns = tq_pos_ns
end
print tq_pos_ns tq_neg_ns tq_ns

* preamp gain just before a clock edge, on the settled input
let pre_diff = v(xq.pre_b) - v(xq.pre_a)
let in_diff = v(vint) - v(vref)
meas tran out_pos find pre_diff at=51.5n
meas tran in_pos find in_diff at=51.5n
meas tran out_neg find pre_diff at=111.5n
meas tran in_neg find in_diff at=111.5n
let preamp_gain = (out_pos - out_neg)/(in_pos - in_neg)
print preamp_gain

* supply current while converting, less the bias PB leg
meas tran ia_avg avg i(vdda) from=20n to=130n
meas tran iq_avg avg i(vddq) from=20n to=130n
let quantizer_current_ua = -(ia_avg + iq_avg)*1e6 - 10
let preamp_current_ua = -ia_avg*1e6 - 10
print quantizer_current_ua preamp_current_ua
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end

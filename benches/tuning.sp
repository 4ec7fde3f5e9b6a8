vco tuning curve through the V-to-I at the code found at zero input

.include $ROOT/benches/vco_fixture.spice

.save v(ckv) v(half)

.include $ROOT/benches/trim_search.spice

* nine DC inputs, frequency over 16 periods from 150 ns after enable
* At 30 ns the lowest input's frequency is still some 50 kHz off its settled
* value, which moves the fit's third harmonic near -60 dBc by over 1 dB.
.control
let level = 0
let lowest = 0
let stop = 0
echo "vin_v f_hz" > tuning.txt
foreach value -0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1
  let level = 1.0 + $value / 2
  alter vinp dc = $&level
  let level = 1.0 - $value / 2
  alter vinn dc = $&level

  * the stop allows for a slope of up to 400 MHz/V at every corner
  let lowest = bestf - 400e6 * abs($value)
  let stop = 150e-9 + 17.3 / lowest
  tran 50p $&stop
  let above = v(ckv) - v(half)
  meas tran tuning_period trig above val=0 rise=1 td=150n targ above val=0 rise=17 td=150n
  let frequency = 16 / tuning_period
  echo "$value $&frequency" >> tuning.txt
  destroy all
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end

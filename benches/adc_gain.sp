wacringadc converter gain: VCO frequency at -50, 0 and +50 mV

.include $ROOT/benches/converter.spice

* differential input {step}
.param step=0
Vinp inp_source 0 {1.0 + step/2}
Vinn inn_source 0 {1.0 - step/2}

* one 62 ns run a step, frequency over four periods after 30 ns
.control
set frequencies = ( )
foreach value -0.05 0 0.05
  alterparam step = $value
  reset
  tran 50p 62n
  let above = v(ckv) - v(half)
  meas tran gain_period trig above val=0 rise=1 td=30n targ above val=0 rise=5 td=30n
  let frequency = 4 / gain_period
  echo "gain: step $value f $&frequency"
  set frequencies = ( $frequencies "$&frequency" )
  destroy all
end
let low = $frequencies[1]
let centre = $frequencies[2]
let high = $frequencies[3]
let kv_mhz_per_v = (high - low) / 0.1 / 1e6
let kv_asym_pct = 100 * ((high - centre) - (centre - low)) / ((high - low) / 2)
print kv_mhz_per_v kv_asym_pct
rusage totcputime
.endc

.end

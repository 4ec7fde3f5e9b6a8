wacringadc converter gain: VCO frequency at -50, 0 and +50 mV after the trim search

* enable 1 ns after a clock edge
.param en_at=2n

.include $ROOT/benches/converter.spice

* differential input {step}, held at zero during the search
.param step=0
Vinp inp_source 0 {1.0 + run*step/2}
Vinn inn_source 0 {1.0 - run*step/2}

.include $ROOT/benches/trim_search.spice

* one 62 ns run a step, frequency over four periods after 30 ns
.control
alterparam run = 1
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

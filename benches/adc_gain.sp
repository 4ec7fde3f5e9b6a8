wacringadc converter gain: VCO frequency at -50, 0 and +50 mV

.include $ROOT/benches/converter.spice

* differential input, moved by alter between runs
Vinp inp_source 0 1.0
Vinn inn_source 0 1.0

* one 62 ns run a step from enable, frequency over four periods after 30 ns
.control
set frequencies = ( )
let level = 0
foreach value -0.05 0 0.05
  let level = 1.0 + $value / 2
  alter vinp dc = $&level
  let level = 1.0 - $value / 2
  alter vinn dc = $&level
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
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end

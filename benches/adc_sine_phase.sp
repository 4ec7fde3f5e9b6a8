wacringadc converter with the 1 MHz sine, EN at a phase of the clock set by en_phase

* en_phase comes from the run's parameters; clock edges are at 1 ns + k 10 ns.
* The trim search keeps EN at 2 ns, because its trials time the VCO from 16 ns
* and a later EN would put the start-up's first fast periods into them.
.param en_at=2n

.include $ROOT/benches/converter.spice

Vinp inp_source 0 SIN(1.0 {0.05*run} 1e6)
Vinn inn_source 0 SIN(1.0 {-0.05*run} 1e6)
Venphase phase 0 {en_phase}
.save v(phase)

.include $ROOT/benches/trim_search.spice

.control
op
let enable_time = v(phase)
echo "EN moved to $&enable_time s"
alterparam en_at = $&enable_time
destroy all
.endc

.include $ROOT/benches/converter_run.spice

.end

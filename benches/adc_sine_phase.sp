wacringadc converter with the 1 MHz sine, EN at a phase of the clock set by en_at

* en_at comes from the run's parameters; clock edges are at 1 ns + k 10 ns
.include $ROOT/benches/converter.spice

Vinp inp_source 0 SIN(1.0 {0.05*run} 1e6)
Vinn inn_source 0 SIN(1.0 {-0.05*run} 1e6)

.include $ROOT/benches/trim_search.spice

.include $ROOT/benches/converter_run.spice

.end

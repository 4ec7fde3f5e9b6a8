wacringadc converter with a 100 mV peak differential sine at 1 MHz

* enable 1 ns after a clock edge
.param en_at=2n

.include $ROOT/benches/converter.spice

* 50 mV a side about 1.0 V, held at zero during the search
Vinp inp_source 0 SIN(1.0 {0.05*run} 1e6)
Vinn inn_source 0 SIN(1.0 {-0.05*run} 1e6)

.include $ROOT/benches/trim_search.spice

.include $ROOT/benches/converter_run.spice

.end

wacringadc converter with the 1 MHz sine, 20 K warmer than at its trim search

* enable 1 ns after a clock edge
.param en_at=2n

.include $ROOT/benches/converter.spice

* 50 mV a side about 1.0 V, held at zero during the search
Vinp inp_source 0 SIN(1.0 {0.05*run} 1e6)
Vinn inn_source 0 SIN(1.0 {-0.05*run} 1e6)

.include $ROOT/benches/trim_search.spice

* the code stays as found at 27 C while the die warms to 47 C
.control
set converter_temp = 47
.endc

.include $ROOT/benches/converter_run.spice

.end

wacringadc converter with a 100 mV peak differential sine at 1 MHz

.include $ROOT/benches/converter.spice

* 50 mV a side about 1.0 V
Vinp inp_source 0 SIN(1.0 0.05 1e6)
Vinn inn_source 0 SIN(1.0 -0.05 1e6)

.include $ROOT/benches/converter_run.spice

.end

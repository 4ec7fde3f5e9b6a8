wacringadc converter at a DC input

.include $ROOT/benches/converter.spice

* differential input {vin} about 1.0 V
Vinp inp_source 0 {1.0 + vin/2}
Vinn inn_source 0 {1.0 - vin/2}

.include $ROOT/benches/converter_run.spice

.end

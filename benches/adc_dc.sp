wacringadc converter at a DC input

* enable 1 ns after a clock edge
.param en_at=2n

.include $ROOT/benches/converter.spice

* differential input {vin} about 1.0 V, held at zero during the search
Vinp inp_source 0 {1.0 + run*vin/2}
Vinn inn_source 0 {1.0 - run*vin/2}

.include $ROOT/benches/trim_search.spice

.include $ROOT/benches/converter_run.spice

.end

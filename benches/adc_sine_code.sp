wacringadc converter with the 1 MHz sine, at the searched code moved by code_offset

* code_offset comes from the run's parameters
.param en_at=2n

.include $ROOT/benches/converter.spice

Vinp inp_source 0 SIN(1.0 {0.05*run} 1e6)
Vinn inn_source 0 SIN(1.0 {-0.05*run} 1e6)
Voffset offset 0 {code_offset}
.save v(offset)

.include $ROOT/benches/trim_search.spice

* the search leaves its code in best
.control
op
let shifted = const.best + v(offset)
echo "code moved from $&const.best to $&shifted"
alterparam code = $&shifted
destroy all
.endc

.include $ROOT/benches/converter_run.spice

.end

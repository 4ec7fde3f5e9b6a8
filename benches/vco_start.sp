vco start-up from enable at code 16

.include $ROOT/benches/vco_fixture.spice

.save v(en) v(ckv) v(half) i(vdda) i(vddd)
.tran 50p 60n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata vco_start.dat v(en) v(ckv)

* supply current, for the datasheet
let supply_ua = -1e6 * mean(i(vdda)) - 1e6 * mean(i(vddd))
print supply_ua
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end

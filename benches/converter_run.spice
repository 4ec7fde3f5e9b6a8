* converting run: 50 settling and 200 judged clock periods after enable

.control
tran 50p 2.54u
let div = v(xadc.xdivider.div)
set wr_singlescale
set wr_vecnames
wrdata converter.dat v(en) v(clk) v(dout) v(ckv) div i(vdda) i(vddd)
shell sh $ROOT/benches/cpu_seconds.sh
.endc

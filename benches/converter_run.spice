* converting run: 50 settling and 200 judged clock periods after enable

.control
alterparam run = 1
reset
tran 50p 2.54u
let div = v(xadc.xdivider.div)
set wr_singlescale
set wr_vecnames
wrdata converter.dat v(en) v(clk) v(dout) v(ckv) div i(vdda) i(vddd)
.endc

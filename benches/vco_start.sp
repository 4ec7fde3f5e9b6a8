vco start-up from enable at code 16

* supplies and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vhalf half 0 {vdd/2}
I1 0 iref 10u
Xbias iref nb pb vdda 0 bias

* v2i stand-in at zero input
Viv ivsupply 0 {vdd}
Iiv ivsupply iv 50u

* enable and code 16
Ven ensource 0 pulse(0 {vdd} 5n 100p 100p 1 2)
Ren ensource en 50
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

Xdut iv trim0 trim1 trim2 trim3 trim4 en ckv nb vdda vddd 0 vco

* CKV load: the divider, converting at density 0 with its own clock
Vclk clksource 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclk clksource clk 50
Vbit bit 0 0
Vbitb bitb 0 {vdd}
Xdivider ckv bit bitb clk en up upb clki vddd 0 divider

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
rusage time
.endc

.end

vco replica load: both halves conducting at the low level

.include $ROOT/benches/vco_fixture.spice

.control
op
let diode_ua = 1e6 * abs(@m.xdut.xrld.msky130_fd_pr__pfet_01v8_lvt[id])
let bias_ua = 1e6 * abs(@m.xdut.xrlb.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_ua = diode_ua + bias_ua
let diode_share = diode_ua / tail_ua
let vsw = v(vdda) - v(xdut.vrep)
let vl_error_mv = 1000 * (v(xdut.vrep) - v(xdut.vl))
let vsg_bias = v(vdda) - v(xdut.vbp)
print diode_ua bias_ua diode_share vsw vl_error_mv vsg_bias
.endc

.end

charge pump dc currents, IFF and output resistance

* supplies and bias
V1 vdda 0 {vdd}
I1 0 iref 10u
XB iref nb pb vdda 0 bias

* logic levels, complements follow from VDDA minus the true input
Eup ups 0 vdda 0 1
Eupb upbs 0 vdda ups 1
Ebit bits 0 vdda 0 1
Ebitb bitbs 0 vdda bits 1
Een ens 0 vdda 0 1
Rup ups up 100
Rupb upbs upb 100
Rbit bits bit 100
Rbitb bitbs bitb 100
Ren ens en 100

* IFF inputs, stand-ins for the v2i copies at zero input
Iifp vdda ifp 15u
Iifn vdda ifn 15u

* VINT forced, set from VREF once VREF is known
Vforce vy 0 0.9 ac 1
Rforce vy vint 1

XC up upb bit bitb ifp ifn en nb pb vint vref vdda 0 chargepump

.control
save i(vforce) v(vref) v(vint) @m.xc.xsd1.msky130_fd_pr__nfet_01v8[id] @m.xc.xsu1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xc.xsd2.msky130_fd_pr__nfet_01v8[id] @m.xc.xsu2.msky130_fd_pr__pfet_01v8_lvt[id]

* ngspice starts a new plot at every op, so results cross over as strings

* reference, then VINT = VREF
op
let vref = v(vref)
let vlow = vref - 0.3
let vhigh = vref + 0.3
set vmid = "$&vref"
set vlow = "$&vlow"
set vhigh = "$&vhigh"
alter vforce dc = $vmid

* pumps discharging
alter eup gain = 1
alter ebit gain = 1
op
let i1_dn_ua = 1e6 * @m.xc.xsd1.msky130_fd_pr__nfet_01v8[id]
let i2_dn_ua = 1e6 * @m.xc.xsd2.msky130_fd_pr__nfet_01v8[id]
print vref i1_dn_ua i2_dn_ua
set i1dn = "$&i1_dn_ua"
set i2dn = "$&i2_dn_ua"

* pumps charging
alter eup gain = 0
alter ebit gain = 0
op
let i1_up_ua = 1e6 * @m.xc.xsu1.msky130_fd_pr__pfet_01v8_lvt[id]
let i2_up_ua = 1e6 * @m.xc.xsu2.msky130_fd_pr__pfet_01v8_lvt[id]
let i1_ratio = i1_up_ua / $i1dn
print i1_up_ua i2_up_ua i1_ratio

* DC error: CP2 asymmetry and IFF with equal inputs
let i2_offset_ua = (i2_up_ua - $i2dn) / 2
let iff_offset_ua = 1e6 * i(vforce) - i1_up_ua - i2_up_ua
let dc_error_ua = i2_offset_ua + iff_offset_ua
print i2_offset_ua iff_offset_ua dc_error_ua
set pumps = "$&i1_up_ua + $&i2_up_ua + $&iff_offset_ua"

* IFF gain, IFP 18 uA and IFN 12 uA
alter iifp dc = 18u
alter iifn dc = 12u
op
let iff_ua = 1e6 * i(vforce) - ($pumps)
let iff_gain = iff_ua / 6
print iff_ua iff_gain
alter iifp dc = 15u
alter iifn dc = 15u

* output resistance over VREF +/- 0.3 V, discharging then charging
alter eup gain = 1
alter ebit gain = 1
alter vforce dc = $vlow
op
set ilow = "$&i(vforce)"
alter vforce dc = $vhigh
op
let rout_dn_kohm = 0.6 / abs(i(vforce) - $ilow) / 1000
print rout_dn_kohm
set rdn = "$&rout_dn_kohm"

alter eup gain = 0
alter ebit gain = 0
alter vforce dc = $vlow
op
set ilow = "$&i(vforce)"
alter vforce dc = $vhigh
op
let rout_up_kohm = 0.6 / abs(i(vforce) - $ilow) / 1000
let rout_kohm = min(rout_up_kohm, $rdn)
print rout_up_kohm rout_kohm
set rout = "$&rout_kohm"

* integrator capacitance and DC gain over one clock period
alter vforce dc = $vmid
ac lin 1 1meg 1meg
let c_int_pf = 1e12 * abs(imag(i(vforce))) / (2 * pi * 1e6)
let dc_gain = c_int_pf * 1e-12 * $rout * 1000 / 10e-9
print c_int_pf dc_gain

* EN low, VINT released from the source, pumps charging
alter rforce resistance = 1e12
alter een gain = 0
op
let clamp_mv = 1000 * (v(vint) - v(vref))
print clamp_mv
.endc
.end

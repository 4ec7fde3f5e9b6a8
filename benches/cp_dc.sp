charge pump dc error from the real V-to-I, IFF transfer and output resistance

* supplies and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
I1 0 iref 10u
XB iref nb pb vdda 0 bias

* differential input around 1.0 V, 1k per side, vin = 2 Vdp
Vcm cm 0 1.0
Vdp inps cm 0
Edn inns cm cm inps 1
Rip inps vinp 1k
Rin inns vinn 1k

* V-to-I, IOP into the VCO's summing node, IFP and IFN through ammeters
XV vinp vinn iv ifpv ifnv nb vdda 0 v2i
Vifp ifpv ifp 0
Vifn ifnv ifn 0

* VCO at code 21 with EN low, which biases the summing master as in conversion
Ven ven 0 0
Vt0 trim0 0 {vdd}
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}
XO iv trim0 trim1 trim2 trim3 trim4 ven ckv nb vdda vddd 0 vco
Vclk clk 0 0
Vdbit dbit 0 0
Vdbitb dbitb 0 {vdd}
XD ckv dbit dbitb clk ven dup dupb clki vddd 0 divider

* pump logic, complements follow from VDDA minus the true input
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

* VINT forced, set from VREF once VREF is known
Vforce vy 0 0.9 ac 0
Rforce vy vint 1

XC up upb bit bitb ifp ifn en nb pb vint vref vdda 0 chargepump

.control
save i(vforce) i(vifp) i(vifn) v(vref) v(vint) v(iv)
save @m.xc.xsd1.msky130_fd_pr__nfet_01v8[id] @m.xc.xsu1.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xc.xsd2.msky130_fd_pr__nfet_01v8[id] @m.xc.xsu2.msky130_fd_pr__pfet_01v8_lvt[id]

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

* Inputs of -200, 0 and +200 mV, numbered 0 to 2. At each the pumps discharge, then charge. IFF into VINT is what the
* forcing source takes beyond the two charging sources.
set k = 0
foreach vdp -0.1 0 0.1
  alter vdp dc = $vdp
  alter eup gain = 1
  alter ebit gain = 1
  op
  let i1_dn_ua = 1e6 * @m.xc.xsd1.msky130_fd_pr__nfet_01v8[id]
  let i2_dn_ua = 1e6 * @m.xc.xsd2.msky130_fd_pr__nfet_01v8[id]
  set i1dn = "$&i1_dn_ua"
  set i2dn = "$&i2_dn_ua"
  alter eup gain = 0
  alter ebit gain = 0
  op
  let i1_up_ua = 1e6 * @m.xc.xsu1.msky130_fd_pr__pfet_01v8_lvt[id]
  let i2_up_ua = 1e6 * @m.xc.xsu2.msky130_fd_pr__pfet_01v8_lvt[id]
  let i2_offset_ua = (i2_up_ua - $i2dn) / 2
  let iff_vint_ua = 1e6 * i(vforce) - i1_up_ua - i2_up_ua
  let iff_pins_ua = 1e6 * (i(vifp) - i(vifn))
  let ifp_ua = 1e6 * i(vifp)
  let ifn_ua = 1e6 * i(vifn)
  let i1_ratio = i1_up_ua / $i1dn
  echo "pump: vdp $vdp i1_up $&i1_up_ua i1_dn $i1dn i2_up $&i2_up_ua i2_dn $i2dn"
  echo "pump: vdp $vdp ifp $&ifp_ua ifn $&ifn_ua iff_pins $&iff_pins_ua iff_vint $&iff_vint_ua"
  set i2off_$k = "$&i2_offset_ua"
  set iffv_$k = "$&iff_vint_ua"
  set iffp_$k = "$&iff_pins_ua"
  set ratio_$k = "$&i1_ratio"
  let next = $k + 1
  set k = "$&next"
end

* CP1's charge-to-discharge ratio at zero input
let i1_ratio = $ratio_1
print i1_ratio

* IFF's transfer from the V-to-I's pins to VINT over +-200 mV
let iff_gain = ($iffv_2 - $iffv_0) / ($iffp_2 - $iffp_0)
print iff_gain

* DC error at VREF with the loop's average switch states
* CP2's average is (I2up + I2dn)/2 times (1 - 2d) plus half their difference,
* whatever the density d, so that half difference is its error. IFF's error is
* its pedestal: the value at zero input, and at +-200 mV the part that is even
* in the input, since the odd part is IFF's gain.
let i2_offset_ua = $i2off_1
let i2_offset_fs_ua = ($i2off_2 + $i2off_0) / 2
let iff_pedestal_ua = $iffv_1
let iff_pedestal_fs_ua = ($iffv_2 + $iffv_0) / 2
let dc_error_zero_ua = i2_offset_ua + iff_pedestal_ua
let dc_error_fs_ua = i2_offset_fs_ua + iff_pedestal_fs_ua
let dc_error_ua = dc_error_zero_ua
if abs(dc_error_fs_ua) > abs(dc_error_zero_ua)
  let dc_error_ua = dc_error_fs_ua
end
print i2_offset_ua i2_offset_fs_ua iff_pedestal_ua iff_pedestal_fs_ua
print dc_error_zero_ua dc_error_fs_ua dc_error_ua

* output resistance over VREF +/- 0.3 V at zero input, discharging then charging
alter vdp dc = 0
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
alter @vforce[acmag] = 1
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
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

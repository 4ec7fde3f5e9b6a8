v2i into the VCO: gain KV from the CKV period

* The code follows the supply, because the deck cannot see the corner name.
* 1.62 V is ss_cold (code 31), 1.98 V is ff_hot (code 0) and 1.8 V is tt (code 21).
.param code = {vdd < 1.7 ? 31 : (vdd > 1.9 ? 0 : 21)}

* supplies and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vhalf half 0 {vdd/2}
I1 0 iref 10u
XB iref nb pb vdda 0 bias

* differential input around 1.0 V, 1k per side, vin = 2 Vdp
Vcm cm 0 1.0
Vdp inps cm 0
Edn inns cm cm inps 1
Rip inps vinp 1k
Rin inns vinn 1k

XV vinp vinn iop ifp ifn nb vdda 0 v2i

* IFF into the real charge pump, VINT held near 0.95 V
Vint vint 0 0.95
Vcpen cpen 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vbit bit 0 0
Vbitb bitb 0 {vdd}
XC up upb bit bitb ifp ifn cpen nb pb vint vref vdda 0 chargepump

* enable and code bits
Ven ensource 0 pulse(0 {vdd} 1n 100p 100p 1 2)
Ren ensource en 50
Vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

XO iop trim0 trim1 trim2 trim3 trim4 en ckv nb vdda vddd 0 vco

* CKV load
XLN1 load1 ckv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 load1 ckv vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2 load2 ckv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 load2 ckv vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(ckv) v(half)

.control
set num_threads=1

* Each tran opens a new plot, so the frequencies are carried in shell variables.
* vin of -50 mV
alter Vdp dc = -0.025
tran 50p 80n
let level = v(half)[0]
set level = "$&level"
meas tran periods trig v(ckv) val=$level td=20n rise=1 targ v(ckv) val=$level td=20n rise=8
let frequency = 7e-6 / periods
set f_minus = "$&frequency"

* vin of 0
reset
alter Vdp dc = 0
tran 50p 80n
meas tran periods trig v(ckv) val=$level td=20n rise=1 targ v(ckv) val=$level td=20n rise=8
let frequency = 7e-6 / periods
set f_zero = "$&frequency"

* vin of +50 mV
reset
alter Vdp dc = 0.025
tran 50p 80n
meas tran periods trig v(ckv) val=$level td=20n rise=1 targ v(ckv) val=$level td=20n rise=8
let frequency = 7e-6 / periods
set f_plus = "$&frequency"

* slopes in MHz/V
let f_minus_mhz = $f_minus
let f_zero_mhz = $f_zero
let f_plus_mhz = $f_plus
print f_minus_mhz f_zero_mhz f_plus_mhz
let kv_mhz_per_v = (f_plus_mhz - f_minus_mhz) / 0.1
let slope_upper = (f_plus_mhz - f_zero_mhz) / 0.05
let slope_lower = (f_zero_mhz - f_minus_mhz) / 0.05
let kv_asym_pct = 200 * (slope_upper - slope_lower) / (slope_upper + slope_lower)
print kv_mhz_per_v kv_asym_pct
rusage time
.endc
.end

v2i input-referred noise through the VCO summing master to a stage tail

* supplies and bias, the master's noise reaches IOP through NB
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
I1 0 iref 10u
XB iref nb pb vdda 0 bias

* differential input around 1.0 V, 1k per side, vin = 2 Vdp
Vcm cm 0 1.0
Vdp inps cm 0 ac 1
Edn inns cm cm inps 1
Rip inps vinp 1k
Rin inns vinn 1k

XV vinp vinn iop ifp ifn nb vdda 0 v2i

* VCO at code 21 with EN low
* EN low steers the tails to VDDA, so they stay saturated and the op point
* holds without the ring running.
Ven en 0 0
Vt0 trim0 0 {vdd}
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}
XO iop trim0 trim1 trim2 trim3 trim4 en ckv nb vdda vddd 0 vco

* CKV load
XLN1 load1 ckv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 load1 ckv vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2 load2 ckv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 load2 ckv vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense tail
* A copy of the stage 1 fixed tail (XMT1F over XRT1F) on IV stands in for the
* real one, whose drain is inside the VCO. Hsense turns its drain current into
* a noiseless voltage at 1 V/A.
XMTS tdrain iop tsrc 0 sky130_fd_pr__nfet_01v8 w=115 l=8 nf=1 ad=33.35 as=33.35 pd=230.58 ps=230.58
XRTS tsrc 0 0 sky130_fd_pr__res_high_po w=0.35 l=4.14
Vtail vdda tdrain 0
Hsense isense 0 Vtail 1

* IFF into the real charge pump, VINT held near 0.95 V
Vint vint 0 0.95
Vcpen cpen 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vbit bit 0 0
Vbitb bitb 0 {vdd}
XC up upb bit bitb ifp ifn cpen nb pb vint vref vdda 0 chargepump

* lone 30k resistor for the model check
Ires 0 rnode 1u ac 1
XRL rnode 0 0 sky130_fd_pr__res_high_po w=0.35 l=29.6

.control
* tail current and gain
op
let tail_ua = 1e6 * i(vtail)
print tail_ua
ac lin 1 10k 10k
let tail_gain_uav = 1e6 * abs(v(isense)) / 2
print tail_gain_uav

* path noise, 1.5 kHz to 100 kHz
noise v(isense) Vdp dec 20 1.5k 100k
setplot noise2
let noise_uv_rms = 2e6 * inoise_total
let noise_dbc = 20 * log10(2 * inoise_total / 70.7e-3)
let onoise_na_rms = 1e9 * onoise_total
print noise_uv_rms noise_dbc onoise_na_rms

* resistor noise against 4kTR, 27 C since the bench runs at tt
op
let rlone_kohm = v(rnode) / 1e-6 / 1000
print rlone_kohm
set rlone = "$&rlone_kohm"
noise v(rnode) Ires lin 11 9.5k 10.5k
let res_noise_ratio = onoise_total^2 / (4 * boltz * 300.15 * $rlone * 1000 * 1000)
print res_noise_ratio
rusage time
.endc
.end

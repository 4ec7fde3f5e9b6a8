v2i input-referred noise into the summing node

* supplies and bias, the master's noise reaches IOP through NB
V1 vdda 0 {vdd}
I1 0 iref 10u
XB iref nb pb vdda 0 bias

* differential input around 1.0 V, 1k per side, vin = 2 Vdp
Vcm cm 0 1.0
Vdp inps cm 0 ac 1
Edn inns cm cm inps 1
Rip inps vinp 1k
Rin inns vinn 1k

XV vinp vinn iop ifp ifn nb vdda 0 v2i

* summing node
* XMS stands in for the VCO's summing master (W=80 L=8 over 3k). Hsense
* turns the current through Vsum into a noiseless voltage at 1 V/A.
Vsum iop sum 0
XMS sum sum sms 0 sky130_fd_pr__nfet_01v8 w=80 l=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XRS sms 0 0 sky130_fd_pr__res_high_po w=1.41 l=12.9
Hsense isense 0 Vsum 1

* IFF into the real charge pump, VINT held near 0.95 V
Vint vint 0 0.95
Ven en 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vbit bit 0 0
Vbitb bitb 0 {vdd}
XC up upb bit bitb ifp ifn en nb pb vint vref vdda 0 chargepump

* lone 30k resistor for the model check
Ires 0 rnode 1u ac 1
XRL rnode 0 0 sky130_fd_pr__res_high_po w=0.35 l=29.6

.control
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
.endc
.end

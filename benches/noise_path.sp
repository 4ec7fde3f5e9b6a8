v2i input-referred noise through the VCO summing master to a stage tail

.include $ROOT/benches/input_path.spice

* sense tail
* A copy of the stage 1 fixed tail (XMT1F over XRT1F) on IV stands in for the
* real one, whose drain is inside the VCO. Hsense turns its drain current into
* a noiseless voltage at 1 V/A.
XMTS tdrain iv tsrc 0 sky130_fd_pr__nfet_01v8 w=115 l=8 nf=1 ad=33.35 as=33.35 pd=230.58 ps=230.58
XRTS tsrc 0 0 sky130_fd_pr__res_high_po w=0.35 l=4.14
Vtail vdda tdrain 0
Hsense isense 0 Vtail 1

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

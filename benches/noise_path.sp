v2i input-referred noise at the VCO summing node

.include $ROOT/benches/input_path.spice

* lone 30k resistor for the model check
Ires 0 rnode 1u ac 1
XRL rnode 0 0 sky130_fd_pr__res_high_po w=0.35 l=29.6

.control
* gain from vin to IV
op
ac lin 1 10k 10k
let iv_gain = abs(v(iv)) / 2
print iv_gain

* path noise, 1.5 kHz to 100 kHz
* Every stage tail copies IV, so the noise at IV referred to the input is the
* path's noise without that of any one tail.
noise v(iv) Vdp dec 20 1.5k 100k 1
let noise_uv_rms = 2e6 * inoise_total
let noise_dbc = 20 * log10(2 * inoise_total / 70.7e-3)
print noise_uv_rms noise_dbc

* IREF master's share, from its devices' own terms
let iref_sq = inoise_total.m.xb.xmn0a.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xb.xmn0b.msky130_fd_pr__nfet_01v8^2
let iref_sq = iref_sq + inoise_total_r.xb.xrn0.rbody^2 + inoise_total_r.xb.xrn0.rhead^2
let iref_flicker_sq = inoise_total.m.xb.xmn0a.msky130_fd_pr__nfet_01v8.1overf^2 + inoise_total.m.xb.xmn0b.msky130_fd_pr__nfet_01v8.1overf^2
let iref_master_uv_rms = 2e6 * sqrt(iref_sq)
let iref_master_dbc = 20 * log10(2 * sqrt(iref_sq) / 70.7e-3)
let iref_flicker_uv_rms = 2e6 * sqrt(iref_flicker_sq)
let rest_uv_rms = 2e6 * sqrt(inoise_total^2 - iref_sq)
print iref_master_uv_rms iref_master_dbc iref_flicker_uv_rms rest_uv_rms

* resistor noise against 4kTR, 27 C since the bench runs at tt
op
let rlone_kohm = v(rnode) / 1e-6 / 1000
print rlone_kohm
set rlone = "$&rlone_kohm"
noise v(rnode) Ires lin 11 9.5k 10.5k
let res_noise_ratio = onoise_total^2 / (4 * boltz * 300.15 * $rlone * 1000 * 1000)
print res_noise_ratio
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

v2i ac match: IOP and IFF against the input, 10 kHz to 10 MHz

* IOP runs into the VCO's summing node and IFP and IFN into the charge pump,
* as in conversion. EN is low, which keeps the summing master and the DAC
* units biased as when the ring runs.
.include $ROOT/benches/input_path.spice

.control
save i(vsum) i(vifp) i(vifn) i(vint) v(xo.ivg) v(iv)
op

* 20 points a decade, so 10 kHz, 100 kHz and 1 MHz are points 0, 20 and 40
ac dec 20 10k 10meg
let f = real(frequency)
let f_low = f[0]
let f_mid = f[20]
let f_high = f[40]
print f_low f_mid f_high

* each transfer over its own 10 kHz value
let iop = i(vsum)
let iff = i(vifp) - i(vifn)
let iff_vint = -i(vint)
let iop_norm = iop / iop[0]
let iff_norm = iff / iff[0]
let vint_norm = iff_vint / iff_vint[0]
let iop_ua_per_v = 1e6 * abs(iop[0]) / 2
let iff_ua_per_v = 1e6 * abs(iff[0]) / 2
print iop_ua_per_v iff_ua_per_v

* IFF against IOP, magnitude in percent and phase in degrees
let ratio = iff_norm / iop_norm
let ratio_deg = 180 / pi * cph(ratio)
let mag_error_pct = 100 * (abs(ratio[20]) - 1)
let phase_error_deg = ratio_deg[20]
let phase_error_1m_deg = ratio_deg[40]
let mag_error_1m_pct = 100 * (abs(ratio[40]) - 1)
let vector_error_1m_pct = 100 * abs(ratio[40] - 1)
print mag_error_pct phase_error_deg phase_error_1m_deg mag_error_1m_pct vector_error_1m_pct

* each path alone at 1 MHz
let iop_deg = 180 / pi * cph(iop_norm)
let iff_deg = 180 / pi * cph(iff_norm)
let iop_1m_deg = iop_deg[40]
let iff_1m_deg = iff_deg[40]
let iop_1m_db = db(iop_norm[40])
let iff_1m_db = db(iff_norm[40])
print iop_1m_deg iff_1m_deg iop_1m_db iff_1m_db

* IFF as it reaches VINT, through the pump's IFN sink
let vint_ratio = vint_norm / iop_norm
let vint_ratio_deg = 180 / pi * cph(vint_ratio)
let vint_phase_error_1m_deg = vint_ratio_deg[40]
print vint_phase_error_1m_deg

* tail gate against IFF: the summing master's pole is on the VCO's path only
let ivg_norm = v(xo.ivg) / v(xo.ivg)[0]
let tail_ratio = ivg_norm / iff_norm
let tail_deg = 180 / pi * cph(tail_ratio)
let tail_phase_1m_deg = tail_deg[40]
let tail_mag_1m_pct = 100 * (abs(tail_ratio[40]) - 1)
print tail_phase_1m_deg tail_mag_1m_pct
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

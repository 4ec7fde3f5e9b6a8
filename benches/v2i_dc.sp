v2i dc transfer and headroom into the real VCO summing node

.include $ROOT/benches/input_path.spice

.control
save i(vsum) i(vint) v(iv)
save @m.xv.xmrn.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmrn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmtr.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmtr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmip.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmip.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmin.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmin.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xo.xmm.msky130_fd_pr__nfet_01v8[vds] @m.xo.xmm.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xo.xmbn.msky130_fd_pr__nfet_01v8[vds] @m.xo.xmbn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmrp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmrp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmro.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmro.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmop.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmfn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmfn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xo.xmbd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xo.xmbd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xo.xmbo1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xo.xmbo1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xo.xmbo2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xo.xmbo2.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* vin of -0.2, -0.05, 0, 0.05 and 0.2 V
dc Vdp -0.1 0.1 0.025

* least VDS - VDSAT over devices and inputs
* Steps 1, 2, 6 and 7 (vin of -0.15, -0.1, 0.1 and 0.15 V) are masked out.
let skip = vector(9) * 0
let skip[1] = 10
let skip[2] = 10
let skip[6] = 10
let skip[7] = 10
let m_xmrn = 1000 * vecmin(@m.xv.xmrn.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmrn.msky130_fd_pr__nfet_01v8[vdsat] + skip)
let m_xmtr = 1000 * vecmin(@m.xv.xmtr.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmtr.msky130_fd_pr__nfet_01v8[vdsat] + skip)
let m_xmt1 = 1000 * vecmin(@m.xv.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmt1.msky130_fd_pr__nfet_01v8[vdsat] + skip)
let m_xmt2 = 1000 * vecmin(@m.xv.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmt2.msky130_fd_pr__nfet_01v8[vdsat] + skip)
let m_xmip = 1000 * vecmin(@m.xv.xmip.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmip.msky130_fd_pr__nfet_01v8[vdsat] + skip)
let m_xmin = 1000 * vecmin(@m.xv.xmin.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmin.msky130_fd_pr__nfet_01v8[vdsat] + skip)
let m_vco_xmm = 1000 * vecmin(@m.xo.xmm.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmm.msky130_fd_pr__nfet_01v8[vdsat] + skip)
let m_vco_xmbn = 1000 * vecmin(@m.xo.xmbn.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmbn.msky130_fd_pr__nfet_01v8[vdsat] + skip)
let m_xmrp = 1000 * vecmin(@m.xv.xmrp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmrp.msky130_fd_pr__pfet_01v8_lvt[vdsat] + skip)
let m_xmro = 1000 * vecmin(@m.xv.xmro.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmro.msky130_fd_pr__pfet_01v8_lvt[vdsat] + skip)
let m_xmfp = 1000 * vecmin(@m.xv.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat] + skip)
let m_xmop = 1000 * vecmin(@m.xv.xmop.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat] + skip)
let m_xmcp = 1000 * vecmin(@m.xv.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat] + skip)
let m_xmfn = 1000 * vecmin(@m.xv.xmfn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmfn.msky130_fd_pr__pfet_01v8_lvt[vdsat] + skip)
let m_xmcn = 1000 * vecmin(@m.xv.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat] + skip)
let m_vco_xmbd = 1000 * vecmin(@m.xo.xmbd.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xo.xmbd.msky130_fd_pr__pfet_01v8_lvt[vdsat] + skip)
let m_vco_xmbo1 = 1000 * vecmin(@m.xo.xmbo1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xo.xmbo1.msky130_fd_pr__pfet_01v8_lvt[vdsat] + skip)
let m_vco_xmbo2 = 1000 * vecmin(@m.xo.xmbo2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xo.xmbo2.msky130_fd_pr__pfet_01v8_lvt[vdsat] + skip)
print m_xmrn m_xmtr m_xmt1 m_xmt2 m_xmip m_xmin m_vco_xmm m_vco_xmbn m_xmrp m_xmro m_xmfp m_xmop m_xmcp m_xmfn m_xmcn m_vco_xmbd m_vco_xmbo1 m_vco_xmbo2
let margin_mv = m_xmrn
let margin_mv = min(margin_mv, m_xmtr)
let margin_mv = min(margin_mv, m_xmt1)
let margin_mv = min(margin_mv, m_xmt2)
let margin_mv = min(margin_mv, m_xmip)
let margin_mv = min(margin_mv, m_xmin)
let margin_mv = min(margin_mv, m_vco_xmm)
let margin_mv = min(margin_mv, m_vco_xmbn)
let margin_mv = min(margin_mv, m_xmrp)
let margin_mv = min(margin_mv, m_xmro)
let margin_mv = min(margin_mv, m_xmfp)
let margin_mv = min(margin_mv, m_xmop)
let margin_mv = min(margin_mv, m_xmcp)
let margin_mv = min(margin_mv, m_xmfn)
let margin_mv = min(margin_mv, m_xmcn)
let margin_mv = min(margin_mv, m_vco_xmbd)
let margin_mv = min(margin_mv, m_vco_xmbo1)
let margin_mv = min(margin_mv, m_vco_xmbo2)


* gains: index 3, 4 and 5 are -50, 0 and +50 mV
let iop = i(vsum)
let iff = i(vint)
let i0_ua = 1e6 * iop[4]
let i_minus_ua = 1e6 * iop[3]
let i_plus_ua = 1e6 * iop[5]
let gm_eff_uav = 1e6 * (iop[5] - iop[3]) / 0.1
let gm_wide_uav = 1e6 * (iop[8] - iop[0]) / 0.4
let iff_gain = (iff[8] - iff[0]) / (iop[8] - iop[0])
let iff_gain_small = (iff[5] - iff[3]) / (iop[5] - iop[3])
let iv_min = vecmin(v(iv))
let iv_max = vecmax(v(iv))
print margin_mv i0_ua i_minus_ua i_plus_ua gm_eff_uav gm_wide_uav iff_gain iff_gain_small iv_min iv_max
rusage time
.endc
.end

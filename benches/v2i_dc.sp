v2i dc transfer and headroom into the VCO summing node

.include $ROOT/benches/input_path.spice

.control
save i(vsum) i(vint) i(vifp) i(vifn) i(vddv) v(iv) @m.xv.xmrn.msky130_fd_pr__nfet_01v8[id]
save @m.xv.xmrn.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmrn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmrp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmrp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmro.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmro.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmtr.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xv.xmtr.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xv.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xv.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xv.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xv.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xv.xmip.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xv.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xv.xmin.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xv.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xv.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmop.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmfn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmfn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmtn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmnd.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xv.xmnd.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xv.xmno.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xv.xmno.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* vin from -200 to +200 mV in 50 mV steps
dc Vdp -0.1 0.1 0.025

* least VDS - VDSAT over devices and inputs
let m_xmrn = 1000 * vecmin(@m.xv.xmrn.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmrn.msky130_fd_pr__nfet_01v8[vdsat])
let m_xmrp = 1000 * vecmin(@m.xv.xmrp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmrp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_xmro = 1000 * vecmin(@m.xv.xmro.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmro.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_xmtr = 1000 * vecmin(@m.xv.xmtr.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xv.xmtr.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_xmt1 = 1000 * vecmin(@m.xv.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xv.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_xmt2 = 1000 * vecmin(@m.xv.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xv.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_xmip = 1000 * vecmin(@m.xv.xmip.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xv.xmip.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_xmin = 1000 * vecmin(@m.xv.xmin.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xv.xmin.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_xmfp = 1000 * vecmin(@m.xv.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_xmop = 1000 * vecmin(@m.xv.xmop.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_xmcp = 1000 * vecmin(@m.xv.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_xmfn = 1000 * vecmin(@m.xv.xmfn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmfn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_xmtn = 1000 * vecmin(@m.xv.xmtn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmtn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_xmcn = 1000 * vecmin(@m.xv.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_xmnd = 1000 * vecmin(@m.xv.xmnd.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xv.xmnd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_xmno = 1000 * vecmin(@m.xv.xmno.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xv.xmno.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_mv = m_xmrn
let margin_mv = min(margin_mv, m_xmrp)
let margin_mv = min(margin_mv, m_xmro)
let margin_mv = min(margin_mv, m_xmtr)
let margin_mv = min(margin_mv, m_xmt1)
let margin_mv = min(margin_mv, m_xmt2)
let margin_mv = min(margin_mv, m_xmip)
let margin_mv = min(margin_mv, m_xmin)
let margin_mv = min(margin_mv, m_xmfp)
let margin_mv = min(margin_mv, m_xmop)
let margin_mv = min(margin_mv, m_xmcp)
let margin_mv = min(margin_mv, m_xmfn)
let margin_mv = min(margin_mv, m_xmtn)
let margin_mv = min(margin_mv, m_xmcn)
let margin_mv = min(margin_mv, m_xmnd)
let margin_mv = min(margin_mv, m_xmno)

* gains: index 0, 3, 4, 5 and 8 are -200, -50, 0, +50 and +200 mV
let iop = i(vsum)
let iff = i(vifp) - i(vifn)
let iff_vint = i(vint)
let iop0_ua = 1e6 * iop[4]
let i_minus_ua = 1e6 * iop[3]
let i_plus_ua = 1e6 * iop[5]
let gm_uav = 1e6 * (iop[5] - iop[3]) / 0.1
let gm_wide_uav = 1e6 * (iop[8] - iop[0]) / 0.4
let iff_gain = (iff[8] - iff[0]) / (iop[8] - iop[0])
let iff_gain_small = (iff[5] - iff[3]) / (iop[5] - iop[3])
let iff0_ua = 1e6 * iff[4]
let iff_gain_vint = (iff_vint[8] - iff_vint[0]) / (iop[8] - iop[0])
let isupply = i(vddv)
let supply_ua = 1e6 * isupply[4]
let inb = @m.xv.xmrn.msky130_fd_pr__nfet_01v8[id]
let nb_unit_ua = 1e6 * inb[4]
let iv_min = vecmin(v(iv))
let iv_max = vecmax(v(iv))
print margin_mv gm_uav gm_wide_uav iop0_ua i_minus_ua i_plus_ua iff_gain iff_gain_small iff0_ua iff_gain_vint supply_ua nb_unit_ua iv_min iv_max
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

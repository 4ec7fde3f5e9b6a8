v2i dc transfer and headroom

* supplies and bias
V1 vdda 0 {vdd}
I1 0 iref 10u
XB iref nb pb vdda 0 bias

* differential input around 1.0 V, 1k per side
Vcm cm 0 1.0
Vdp inps cm 0
Edn inns cm cm inps 1
Rip inps vinp 1k
Rin inns vinn 1k

XV vinp vinn iop ifp ifn nb vdda 0 v2i

* summing node
* XMS stands in for the VCO's summing master (W=80 L=8 over 3k)
Vsum iop sum 0
XMS sum sum sms 0 sky130_fd_pr__nfet_01v8 w=80 l=8 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XRS sms 0 0 sky130_fd_pr__res_high_po w=1.41 l=12.9

* IFF into the real charge pump, VINT held near 0.95 V
Vint vint 0 0.95
Ven en 0 {vdd}
Vup up 0 0
Vupb upb 0 {vdd}
Vbit bit 0 0
Vbitb bitb 0 {vdd}
XC up upb bit bitb ifp ifn en nb pb vint vref vdda 0 chargepump

.control
save i(vsum) i(vint) v(sum)
save @m.xv.xmrn.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmrn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmtr.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmtr.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmt1.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmt2.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmip.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmip.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmin.msky130_fd_pr__nfet_01v8[vds] @m.xv.xmin.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xv.xmrp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmrp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmro.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmro.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmop.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmfn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmfn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xv.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xv.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* vin = 2 Vdp: -0.2 to 0.2 V in 50 mV steps
dc Vdp -0.1 0.1 0.025

* least margin over every device and input
let m_xmrn = @m.xv.xmrn.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmrn.msky130_fd_pr__nfet_01v8[vdsat]
let m_xmtr = @m.xv.xmtr.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmtr.msky130_fd_pr__nfet_01v8[vdsat]
let m_xmt1 = @m.xv.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let m_xmt2 = @m.xv.xmt2.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmt2.msky130_fd_pr__nfet_01v8[vdsat]
let m_xmip = @m.xv.xmip.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmip.msky130_fd_pr__nfet_01v8[vdsat]
let m_xmin = @m.xv.xmin.msky130_fd_pr__nfet_01v8[vds] - @m.xv.xmin.msky130_fd_pr__nfet_01v8[vdsat]
let m_xmrp = @m.xv.xmrp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmrp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_xmro = @m.xv.xmro.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmro.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_xmfp = @m.xv.xmfp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmfp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_xmop = @m.xv.xmop.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmop.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_xmcp = @m.xv.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_xmfn = @m.xv.xmfn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmfn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let m_xmcn = @m.xv.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xv.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin = vecmin(m_xmrn)
let margin = min(margin, vecmin(m_xmtr))
let margin = min(margin, vecmin(m_xmt1))
let margin = min(margin, vecmin(m_xmt2))
let margin = min(margin, vecmin(m_xmip))
let margin = min(margin, vecmin(m_xmin))
let margin = min(margin, vecmin(m_xmrp))
let margin = min(margin, vecmin(m_xmro))
let margin = min(margin, vecmin(m_xmfp))
let margin = min(margin, vecmin(m_xmop))
let margin = min(margin, vecmin(m_xmcp))
let margin = min(margin, vecmin(m_xmfn))
let margin = min(margin, vecmin(m_xmcn))
let margin_mv = 1000 * margin

* gains: index 3, 4 and 5 are -50, 0 and +50 mV
let iop = i(vsum)
let iff = i(vint)
let i0_ua = 1e6 * iop[4]
let gm_eff_uav = 1e6 * (iop[5] - iop[3]) / 0.1
let gm_wide_uav = 1e6 * (iop[8] - iop[0]) / 0.4
let iff_gain = (iff[8] - iff[0]) / (iop[8] - iop[0])
let vsum_max = vecmax(v(sum))
print margin_mv i0_ua gm_eff_uav gm_wide_uav iff_gain vsum_max
.endc
.end

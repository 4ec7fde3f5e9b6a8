vco summing node headroom: the master's unit and the base-current devices over +/-200 mV

* Device probes need the schematic, so this deck runs with --schematic.
.include $ROOT/benches/input_path.spice

.control
save @m.xo.xm01.xm.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xo.xm01.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xo.xmbn.msky130_fd_pr__nfet_01v8[vds] @m.xo.xmbn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xo.xmbd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xo.xmbd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xo.xmbo1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xo.xmbo1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xo.xmbo2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xo.xmbo2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xo.xmbo3.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xo.xmbo3.msky130_fd_pr__pfet_01v8_lvt[vdsat]

save v(iv)

* vin of -0.2 to +0.2 V
dc Vdp -0.1 0.1 0.025

let m_vco_xm01 = 1000 * vecmin(@m.xo.xm01.xm.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xo.xm01.xm.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_vco_xmbn = 1000 * vecmin(@m.xo.xmbn.msky130_fd_pr__nfet_01v8[vds] - @m.xo.xmbn.msky130_fd_pr__nfet_01v8[vdsat])
let m_vco_xmbd = 1000 * vecmin(@m.xo.xmbd.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xo.xmbd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_vco_xmbo1 = 1000 * vecmin(@m.xo.xmbo1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xo.xmbo1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_vco_xmbo2 = 1000 * vecmin(@m.xo.xmbo2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xo.xmbo2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_vco_xmbo3 = 1000 * vecmin(@m.xo.xmbo3.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xo.xmbo3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vco_margin_mv = min(m_vco_xm01, m_vco_xmbn)
let vco_margin_mv = min(vco_margin_mv, m_vco_xmbd)
let vco_margin_mv = min(vco_margin_mv, m_vco_xmbo1)
let vco_margin_mv = min(vco_margin_mv, m_vco_xmbo2)
let vco_margin_mv = min(vco_margin_mv, m_vco_xmbo3)
let iv_max = vecmax(v(iv))
print m_vco_xm01 m_vco_xmbn m_vco_xmbd m_vco_xmbo1 m_vco_xmbo2 m_vco_xmbo3 vco_margin_mv iv_max
.endc

.end

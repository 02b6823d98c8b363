Drifold transconductor operating point: tail current, gm a side and headroom
.include ../netlist/drifold_core.spice
.include ../netlist/drifold.spice
.include fixture.spice
.param rf_scale=0 lo_scale=0

.control
op
let i_tail_ma = 1000*@m.xdut.xcore.xgm.xmt.msky130_fd_pr__pfet_01v8[id]
let gm_n_ms = 1000*@m.xdut.xcore.xgm.xmnp.msky130_fd_pr__nfet_01v8[gm]
let gm_p_ms = 1000*@m.xdut.xcore.xgm.xmpp.msky130_fd_pr__pfet_01v8[gm]
let gm_side_ms = gm_n_ms + gm_p_ms
let tail_vsd = v(vdd) - v(xdut.xcore.xgm.vp)
let pfet_vsd = v(xdut.xcore.xgm.vp) - v(xdut.xcore.xp)
let x_dc = v(xdut.xcore.xp)
print i_tail_ma gm_n_ms gm_p_ms gm_side_ms tail_vsd pfet_vsd x_dc
.endc
.end

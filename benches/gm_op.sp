Drifold transconductor and bias operating point: tail and sink currents, gm a side and headroom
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
let i_sink_p_ma = 1000*@m.xdut.xcore.xsink.xmsp.msky130_fd_pr__nfet_01v8[id]
let i_pbg_ua = 1e6*@m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let i_pbt_ua = 1e6*@m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
let v_pbg = v(xdut.pbg)
let v_pbt = v(xdut.pbt)
let v_iref = v(iref)
let v_nr0 = v(xdut.xbias.nr0)
let v_nmir = v(xdut.xbias.nmir)
let i_sink_n_ma = 1000*@m.xdut.xcore.xsink.xmsn.msky130_fd_pr__nfet_01v8[id]
print i_tail_ma gm_n_ms gm_p_ms gm_side_ms tail_vsd pfet_vsd x_dc i_sink_p_ma i_sink_n_ma i_pbg_ua i_pbt_ua v_pbg v_pbt v_iref v_nr0 v_nmir
.endc
.end

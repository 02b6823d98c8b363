Drifold quad and sink headroom with the LO on: VLOCM, SP, least sink VDS, on-switch margin at the LO peak
.include ../netlist/drifold_core.spice
.include ../netlist/drifold.spice
.include fixture.spice
.param rf_scale=0

.control
op
let vlocm = v(xdut.xbias.vlocm)
let sp_op = v(xdut.xcore.sp)
print vlocm sp_op

* XM1 (IFP, gate LGP, source SP) conducts at the LGP peak, a quarter LO period after each zero crossing.
save v(ifp) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.lgp) @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vdsat]
tran 1p 20n 0 2p
meas tran sp_min min v(xdut.xcore.sp) from=15n to=20n
meas tran sn_min min v(xdut.xcore.sn) from=15n to=20n
let sink_vds_min = min(sp_min, sn_min)
let margin = v(ifp) - v(xdut.xcore.sp) - @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[vdsat]
meas tran switch_margin find margin at=15.3292n
print sink_vds_min
.endc
.end

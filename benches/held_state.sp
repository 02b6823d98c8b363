Drifold held switching states: quad gate voltage and switch currents in .op
.include ../netlist/drifold_core.spice
.include ../netlist/drifold.spice
.include fixture.spice
.param rf_scale=0

* SWITCHING STATE
* Held as in the s11 and nf benches. The device currents need the schematic (--schematic).
.param hold=45u
IHP 0 xdut.lgp DC {hold}
IHN xdut.lgn 0 DC {hold}

.control
foreach state 45u -45u
  alterparam hold=$state
  reset
  op
  let vlg = v(xdut.lgp) - v(xdut.lgn)
  let i_m1 = @m.xdut.xcore.xquad.xm1.msky130_fd_pr__nfet_01v8[id]
  let i_m2 = @m.xdut.xcore.xquad.xm2.msky130_fd_pr__nfet_01v8[id]
  let i_m3 = @m.xdut.xcore.xquad.xm3.msky130_fd_pr__nfet_01v8[id]
  let i_m4 = @m.xdut.xcore.xquad.xm4.msky130_fd_pr__nfet_01v8[id]
  print vlg i_m1 i_m2 i_m3 i_m4
end
.endc
.end

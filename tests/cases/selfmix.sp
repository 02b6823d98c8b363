Drifold self-mixing offset from an unbalanced 5 fF between LGP and GP, LO on and no RF
.include ../../netlist/drifold_core.spice
.include ../../netlist/drifold.spice
.include ../../benches/fixture.spice
.param rf_scale=0 ccouple=0

* The offset is printed without and with the coupling, averaged over 48 LO periods.
CX xdut.lgp xdut.gp {ccouple}
.save v(ifp) v(ifn)
.control
foreach c 0 5f
alterparam ccouple=$c
reset
tran 10p 40n 0 10p
let vif = v(ifp) - v(ifn)
meas tran offset avg vif from=20n to=39.753n
destroy all
end
.endc
.end

Drifold conversion gain, RF 2.440 GHz at -40 dBm available, LO 2.430 GHz, midscale trim
.include ../netlist/drifold_core.spice
.include ../netlist/drifold.spice
.include fixture.spice
.options klu
.save v(ifp) v(ifn)

.control
tran 50p 650n 0 20p
let vif = v(ifp) - v(ifn)
linearize vif
wrdata if.txt vif
.endc
.end

Drifold transconductor stability, 0.1 ns current kicks at the gates in phase and out of phase
.include ../netlist/drifold_core.spice
.include ../netlist/drifold.spice
.include fixture.spice
.options klu
.param rf_scale=0 lo_scale=0

* KICKS
* 1 mA for 0.1 ns into each gate, about 0.1 V on 0.7 pF.
.param kick_n=1m
IKP 0 xdut.gp PULSE(0 1m 2n 10p 10p 80p)
IKN 0 xdut.gn PULSE(0 {kick_n} 2n 10p 10p 80p)
.save v(xdut.gp) v(xdut.gn)

* Common mode is measured on the in-phase kick and differential mode on the out-of-phase kick.
* ring_ratio is printed for each mode, as late over early peak-to-peak.
.control
tran 10p 300n 0 100p
let common = v(xdut.gp) + v(xdut.gn)
meas tran early_cm pp common from=0 to=20n
meas tran late_cm pp common from=200n to=300n
let ring_ratio = late_cm/early_cm
print ring_ratio
alterparam kick_n=-1m
reset
tran 10p 300n 0 100p
let difference = v(xdut.gp) - v(xdut.gn)
meas tran early_dm pp difference from=0 to=20n
meas tran late_dm pp difference from=200n to=300n
let ring_ratio = late_dm/early_dm
print ring_ratio
.endc
.end

Drifold input match S11 from 2.39 to 2.49 GHz, 100 ohm differential, at both switching states
.include ../netlist/drifold_core.spice
.include ../netlist/drifold.spice
.include fixture.spice

* SWITCHING STATE
* The LO MIMs pass no DC, so each state is held by a DC current in through LGP and out through LGN,
* which drops about 0.45 V across each 10 kohm LO bias resistor.
.param hold=45u
IHP 0 xdut.lgp DC {hold}
IHN xdut.lgn 0 DC {hold}

.control
foreach state 45u -45u
  alterparam hold=$state
  reset
  op
  let vlg = v(xdut.lgp) - v(xdut.lgn)
  print vlg
  ac lin 101 2.39g 2.49g
  let gamma = 2*(v(rfp) - v(rfn)) - 1
  let gamma_db = db(gamma)
  meas ac s11_db max gamma_db from=2.4g to=2.4835g
end
.endc
.end

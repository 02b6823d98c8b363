Drifold DSB noise figure estimate from .noise at both switching states
.include ../netlist/drifold_core.spice
.include ../netlist/drifold.spice
.include fixture.spice
.param rf_scale=0

* METHOD
* ngspice has no periodic noise analysis, so this is an estimate and not a periodic noise result.
* With the LO held in one switching state the mixer is a linear amplifier from the RF EMF to the IF,
* with voltage gain A at 2.44 GHz. Hard switching carries every RF-side noise source, white across
* the LO harmonics, to the IF with the same total power, and the IF-side sources (load, DAC) reach the
* IF directly, so the IF output noise is that of the held state. The signal of each sideband reaches
* the IF with gain (2/pi)A, so F_dsb = F_held * pi^2/8, where F_held is the output noise over that
* of the 100 ohm source alone at 290 K. The two states are averaged. The time spent between the
* states is left out, so the estimate reads low.

* SWITCHING STATE
.param hold=45u
IHP 0 xdut.lgp DC {hold}
IHN xdut.lgn 0 DC {hold}

.control
set f_held = ( )
foreach state 45u -45u
  alterparam hold=$state
  reset
  ac lin 1 2.44g 2.44g
  let gain = mag(v(ifp) - v(ifn))
  set gain_value = $&gain
  noise v(ifp,ifn) vrfp lin 1 2.44g 2.44g
  let f_state = onoise_spectrum^2/(4*1.380649e-23*290*100*$gain_value^2)
  print f_state
  set f_held = ( $f_held $&f_state )
  destroy all
end
let f_list = vector(2)
let f_list[0] = $f_held[1]
let f_list[1] = $f_held[2]
let nf_dsb_db = 10*log10(mean(f_list)*pi^2/8)
print nf_dsb_db
.endc
.end

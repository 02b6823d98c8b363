Drifold supply power with the LO on and no RF, reference current included
.include ../netlist/drifold_core.spice
.include ../netlist/drifold.spice
.include fixture.spice
.options klu
.param rf_scale=0
.save i(vdd)

* Averaged over 48 whole LO periods after 10 ns.
.tran 10p 30n 0 10p
.meas tran idd_avg avg i(vdd) from=10n to=29.753n
.meas tran pdd_mw param='-idd_avg*vdd*1000'
.end

Drifold start-up, supply and reference ramped from zero in 1 us, against the operating point
.include ../netlist/drifold_core.spice
.include ../netlist/drifold.spice
.include fixture.spice
.options klu
.param rf_scale=0 lo_scale=0 startup=1
.save i(vdd)

.control
op
let idd_op = -i(vdd)
print idd_op
set idd_op_value = $&idd_op
tran 10n 3u 0 10n uic
meas tran idd_ramp avg i(vdd) from=2.5u to=3u
let idd_error_pct = 100*abs(-idd_ramp - $idd_op_value)/$idd_op_value
print idd_error_pct
.endc
.end

set root [file normalize [file join [file dirname [info script]] ..]]
set step_name logic
source [file join $root scripts tool_steps.tcl]

# RUN FOLDER
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set run_dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set run_dir [file join $root build logic]
}
file mkdir $run_dir

foreach tool {iverilog vvp yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set cell_models $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set bench [list [need_file $root/model/trimdec_tb.sv] [need_file $root/model/drifold_rnm.sv]]
set params [need_file $root/tests/fixtures/round.params]

# GATE NETLIST
# The netlist behind build/trimdec.spice, from `make build`, runs on the kit's cell models.
set gate_netlist $run_dir/trimdec_gate.v
run_logged $run_dir/gate_netlist.log yosys -q \
    -p "read_json [need_file $root/build/trimdec.json]; write_verilog -noattr $gate_netlist"
need_file $gate_netlist

set runs [dict create \
    rtl [list [need_file $root/rtl/trimdec.sv]] \
    gate [list -DFUNCTIONAL -DUNIT_DELAY=#1 $gate_netlist \
        [need_file $cell_models/primitives.v] [need_file $cell_models/sky130_fd_sc_hd.v]]]

# SIMULATIONS
set totals [dict create failures 0 unknown_outputs 0]
dict for {run sources} $runs {
    set image $run_dir/$run.vvp
    run_logged $run_dir/${run}_compile.log iverilog -g2012 -o $image \
        "-DPARAM_FILE=\"$params\"" {*}$bench {*}$sources
    set log $run_dir/$run.log
    run_logged $log vvp -n $image
    set text [read_text $log]

    foreach name {failures unknown_outputs} {
        set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $values] != 2 || ![string is integer -strict [lindex $values 1]]} {
            fail "$run: no single '$name = N' line in $log"
        }
        set value [lindex $values 1]
        puts stderr "logic: $run $name = $value"
        dict incr totals $name $value
    }
    foreach line [split $text \n] {
        if {[string match FAIL* $line]} {
            puts stderr "logic: $run $line"
        }
    }
}

# FIGURES
puts "failures = [dict get $totals failures]"
puts "unknown_outputs = [dict get $totals unknown_outputs]"

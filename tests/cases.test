package require tcltest
namespace import ::tcltest::*

# A mis-set LO must move if_mhz out of the function_corners window, so the row can fail.
# The schematic core serves here, since the measurement does not depend on the parasitics.
test lo_at_2420_reads_20_mhz {conv_gain deck with the LO at 2.420 GHz gives an IF near 20 MHz} -body {
    set output [exec signoff sim signoff/drifold.toml lo2420 --corner tt --schematic 2>@1]
    if {![regexp {if_mhz=([-+0-9.eE]+)} $output -> frequency]} {
        error "no if_mhz in: $output"
    }
    list [expr {abs($frequency - 20.0) < 0.1}] [expr {$frequency >= 9.9 && $frequency <= 10.1}]
} -result {1 0}

cleanupTests

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval ::band {
    variable modelPoints {2.400e9 2.410e9 2.420e9 2.430e9 2.440e9 2.450e9 2.460e9 2.470e9 2.480e9 2.4835e9}
    variable transistorPoints {2.400e9 2.440e9 2.4835e9}
}

proc ::band::main {} {
    variable modelPoints
    variable transistorPoints
    set folder [file normalize [model::setting SIGNOFF_DIR]]
    file mkdir $folder
    model::compile $folder
    model::parameters $folder

    set figures {}
    foreach frequency $modelPoints {
        set gains($frequency) [model::model_gain $folder $frequency]
        lappend figures model [expr {$frequency / 1e6}] $gains($frequency)
    }
    foreach frequency $transistorPoints {
        set gain [model::transistor_gain $folder $frequency]
        model::check_gain $gains($frequency) $gain
        lappend figures transistor [expr {$frequency / 1e6}] $gain
    }
    return $figures
}

if {[catch {band::main} figures]} {
    puts stderr $figures
    exit 1
}
set worst 0.0
foreach {kind mhz gain} $figures {
    puts [format "%s_%s_db = %.4f" $kind [string map {. p} [format %g $mhz]] $gain]
    set gains($kind,$mhz) $gain
}
foreach {kind mhz gain} $figures {
    if {$kind eq "transistor"} {
        set worst [expr {max($worst, abs($gains(model,$mhz) - $gain))}]
    }
}
puts [format "band_error_db = %.4f" $worst]

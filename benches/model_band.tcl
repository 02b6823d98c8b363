set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval ::band {
    variable modelPoints {2.400e9 2.410e9 2.420e9 2.430e9 2.440e9 2.450e9 2.460e9 2.470e9 2.480e9 2.4835e9}
    variable transistorPoints {2.400e9 2.440e9 2.4835e9}
}

# The LO follows the channel, so the IF stays at 10 MHz.
proc ::band::transistor_gain {folder frequency} {
    set loHz [expr {$frequency - ($model::rfHz - $model::loHz)}]
    set name transistor_[format %.0f [expr {$frequency / 1e6}]]
    set body [list ".options klu" ".save v(ifp) v(ifn)" ".control" \
                  [format "alterparam f_rf=%.6e" $frequency] [format "alterparam f_lo=%.6e" $loHz] reset \
                  [model::transient $model::stopTime] "let vif = v(ifp) - v(ifn)" "linearize vif" \
                  "wrdata $name.txt vif" ".endc"]
    model::simulate $folder $name "Whole circuit conversion gain at -40 dBm, RF $frequency Hz" $body $name.txt
    lassign [measure::read_wave [file join $folder $name.txt]] times values
    return [measure::gain_db [measure::tone_amplitude $times $values [expr {$frequency - $loHz}] 100e-9] \
                $model::gainDbm]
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
        lappend figures model [expr {$frequency / 1e6}] [model::model_gain $folder $frequency]
    }
    foreach frequency $transistorPoints {
        lappend figures transistor [expr {$frequency / 1e6}] [transistor_gain $folder $frequency]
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

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

set cases [file join $root tests cases]

# HELPERS

# The healthy design's parameters at tt, changed by key. A gdel given as one
# number replaces every row of the table.
proc healthy {args} {
    set parameters [model::read_params [file join $::cases model_tt.params]]
    foreach {key value} $args {
        if {$key eq "gdel" && [llength $value] == 1} {
            set rows {}
            foreach {frequency old} [dict get $parameters gdel] {
                lappend rows $frequency $value
            }
            set value $rows
        }
        dict set parameters $key $value
    }
    return $parameters
}

proc check {parameters} {
    model::check_parameters $parameters
    return passed
}

# One row of the gdel table changed, the rest as measured.
proc one_gdel_row {frequency value} {
    set rows {}
    foreach {f old} [dict get [healthy] gdel] {
        lappend rows $f [expr {$f == $frequency ? $value : $old}]
    }
    return [healthy gdel $rows]
}

# REAL PARAMETER SETS

test range-healthy-tt {the healthy design's parameters at tt pass} -body {
    check [healthy]
} -result passed

test range-sink-fingers-tt {the 5-finger sink fault's parameters at tt pass} -body {
    check [model::read_params [file join $cases model_sink_fingers_tt.params]]
} -result passed

# isink, Gdel at 2.44 GHz, Zconv and c3 from the bench at each corner.
test range-healthy-corners {the healthy design passes at every corner} -body {
    set results {}
    foreach {corner isink gdel zconv c3} {
        tt      0.5217e-3 5.379e-3 739.6 -3.749
        ss_cold 0.5143e-3 5.832e-3 813.3 -5.453
        ss_hot  0.5333e-3 4.670e-3 687.3 -3.098
        ff_cold 0.5256e-3 6.282e-3 644.1 -4.525
    } {
        lappend results $corner [check [dict create isink $isink gdel [list 2.44e9 $gdel] zconv $zconv c3 $c3]]
    }
    set results
} -result {tt passed ss_cold passed ss_hot passed ff_cold passed}

test range-sink-fingers-corners {the 5-finger sink fault passes at every corner} -body {
    set results {}
    foreach {corner isink gdel zconv c3} {
        tt      0.1061e-3 5.379e-3 540.6 -41.13
        ss_cold 0.1044e-3 5.832e-3 616.2 -51.41
        ss_hot  0.1096e-3 4.670e-3 488.7 -47.18
        ff_cold 0.1065e-3 6.282e-3 472.8 -46.53
    } {
        lappend results $corner [check [dict create isink $isink gdel [list 2.44e9 $gdel] zconv $zconv c3 $c3]]
    }
    set results
} -result {tt passed ss_cold passed ss_hot passed ff_cold passed}

# EACH BOUND

test range-isink-low {a sink current under one reference finger fails} -body {
    check [healthy isink 5e-6]
} -returnCodes error -result {model bench: isink = 5e-06 A, below its lower bound of 1.5e-05 A}

test range-isink-high {a sink current that the IF load cannot pass fails} -body {
    check [healthy isink 3e-3]
} -returnCodes error -result {model bench: isink = 0.003 A, above its upper bound of 0.002415 A}

test range-gdel-low {a Gdel under the nfet's own floor fails} -body {
    check [healthy gdel 1e-4]
} -returnCodes error -result {model bench: gdel at 2.3900 GHz = 0.0001 S, below its lower bound of 0.00025 S}

test range-gdel-high {a Gdel over the weak-inversion limit fails} -body {
    check [healthy gdel 50e-3]
} -returnCodes error -result {model bench: gdel at 2.3900 GHz = 0.05 S, above its upper bound of 0.03982 S}

test range-gdel-one-row {one bad row inside the band fails and is named} -body {
    check [one_gdel_row 2.44e9 50e-3]
} -returnCodes error -result {model bench: gdel at 2.4400 GHz = 0.05 S, above its upper bound of 0.03982 S}

test range-zconv-low {a quad that hands on almost none of the current fails} -body {
    check [healthy zconv 50]
} -returnCodes error -result {model bench: zconv = 50 ohm, below its lower bound of 89.7 ohm}

test range-zconv-high {a Zconv over the lossless commutated load fails} -body {
    check [healthy zconv 1500]
} -returnCodes error -result {model bench: zconv = 1500 ohm, above its upper bound of 1207 ohm}

test range-c3-positive {an expanding cubic fails} -body {
    check [healthy c3 0.5]
} -returnCodes error -result {model bench: c3 = 0.5 /V^2, not below its bound of 0, so the stage does not compress}

test range-c3-zero {a cubic of exactly zero fails} -body {
    check [healthy c3 0]
} -returnCodes error -result {model bench: c3 = 0 /V^2, not below its bound of 0, so the stage does not compress}

test range-c3-size {a cubic that folds the fundamental at the compression level fails} -body {
    check [healthy c3 -200]
} -returnCodes error -result {model bench: c3 = -200 /V^2 gives |c3| v^2 = 0.9219 at the compression run's 0.06789 V, above its bound of 0.4444}

# The sink gates' resistor on the wrong node gave these readings, which the
# first bound that the bench checks must stop.
test range-sink-starved {a starved sink with its garbled Zconv and c3 fails on the sink current} -body {
    check [healthy isink 1e-9 zconv 5 c3 -5e12]
} -returnCodes error -result {model bench: isink = 1e-09 A, below its lower bound of 1.5e-05 A}

# MISSING AND GARBLED

test range-missing {a parameter left out fails} -body {
    check [dict remove [healthy] zconv]
} -returnCodes error -result {model bench: the parameters hold no zconv}

test range-garbled {a value that is not a number fails} -body {
    check [healthy c3 -3.7x]
} -returnCodes error -result {model bench: c3 reads "-3.7x", which is not a number}

test range-empty-table {an empty gdel table fails} -body {
    check [healthy gdel {}]
} -returnCodes error -result {model bench: the gdel table is empty or garbled}

test range-early-keys {the early check after the .op and .ac needs only the sink current and Gdel} -body {
    model::check_parameters [dict create isink 0.5e-3 gdel {2.44e9 5e-3}] {isink gdel}
} -result {}

test range-file-garbled {a garbled line in a parameter file fails} -body {
    set path [file join [makeDirectory range] garbled.params]
    set channel [open $path w]
    puts $channel "zconv_ohm 7.4e2 ohm"
    close $channel
    model::read_params $path
} -returnCodes error -match glob -result {*garbled.params line 1 is garbled: "zconv_ohm 7.4e2 ohm"}

test range-file-unknown {an unknown name in a parameter file fails} -body {
    set path [file join [makeDirectory range] unknown.params]
    set channel [open $path w]
    puts $channel "zconv 740"
    close $channel
    model::read_params $path
} -returnCodes error -match glob -result {*unknown.params line 1 holds an unknown parameter: "zconv 740"}

# GAIN AGAINST TRANSISTORS

test range-gain-fault {the 5-finger sink fault's gains pass at tt and ss_cold} -body {
    list [format %.3f [model::check_gain 11.447 11.659]] [format %.3f [model::check_gain 13.636 13.893]]
} -result {0.212 0.257}

test range-gain-high {a model 4 dB over the transistors fails} -body {
    model::check_gain 18.405 14.405
} -returnCodes error -result {model bench: model gain 18.405 dB against 14.405 dB on transistors, 4.000 dB apart, above its bound of 3 dB}

test range-gain-low {a model 4 dB under the transistors fails} -body {
    model::check_gain 10.405 14.405
} -returnCodes error -result {model bench: model gain 10.405 dB against 14.405 dB on transistors, 4.000 dB apart, above its bound of 3 dB}

test range-gain-garbled {a gain that is not a number fails} -body {
    model::check_gain 14.3 nan
} -returnCodes error -result {model bench: transistor gain reads "nan", which is not a number}

removeDirectory range
cleanupTests

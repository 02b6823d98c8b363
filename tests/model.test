package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] drifold-model-[pid]]
file mkdir $work
model::compile $work

# HELPERS

proc pi {} {return [expr {acos(-1.0)}]}

# Round parameters, changed by name.
proc write_params {args} {
    set values [dict merge {a_match 1.5 gdel 0.01 zconv_ohm 800 fp_hz 1e9 c3_per_v2 0 isink_a 1
        off0_v 0.002 step_v 0.001} $args]
    set lines {}
    foreach {name value} $values {
        if {$name in {a_match gdel}} {
            lappend lines "$name 2.39e9 $value" "$name 2.50e9 $value"
        } elseif {$value ne "-"} {
            lappend lines "$name $value"
        }
    }
    write_text model.params [join $lines \n]\n
}

proc write_text {name text} {
    set channel [open [file join $::work $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc tone_gain {dbm args} {
    write_params {*}$args
    set amplitude [measure::source_amplitude $dbm]
    lassign [model::run_model $::work single 2.43e9 2.44e9 [list 2.44e9 $amplitude] 250e-9] times values
    return [expr {[measure::tone_amplitude $times $values 10e6 100e-9] / $amplitude}]
}

proc mean_output {code args} {
    write_params {*}$args
    lassign [model::run_model $::work quiet 2.43e9 2.44e9 {} 50e-9 $code] times values
    lassign [measure::last_span $times $values 20e-9] spanTimes spanValues
    return [expr {[measure::integral $spanTimes $spanValues] / 20e-9}]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A two-tone record with chosen third-order products, 0.05 ns steps.
proc two_tone_wave {lowProduct highProduct} {
    set times {}
    set values {}
    set twoPi [expr {2.0 * [pi]}]
    for {set index 0} {$index <= 8000} {incr index} {
        set time [expr {$index * 0.05e-9}]
        lappend times $time
        lappend values [expr {sin($twoPi * 10e6 * $time) + sin($twoPi * 15e6 * $time + 0.4)
                              + $lowProduct * sin($twoPi * 5e6 * $time + 1.0)
                              + $highProduct * sin($twoPi * 20e6 * $time + 2.0)}]
    }
    return [list $times $values]
}

# FITS WITH KNOWN ANSWERS

test one-pole-known {a pole at 80 MHz and 1 kohm are read back from 10 and 40 MHz} -body {
    set response {{f} {expr {1000.0 / sqrt(1.0 + pow($f / 80e6, 2))}}}
    lassign [measure::one_pole 10e6 [apply $response 10e6] 40e6 [apply $response 40e6]] dc pole
    list [close_to $dc 1000.0 1e-6] [close_to $pole 80e6 1.0]
} -result {1 1}

test one-pole-flat {a response that does not fall fits no pole} -body {
    measure::one_pole 10e6 1000 40e6 1000
} -returnCodes error -match glob -result {*fit no single pole*}

test one-pole-garbled {a reading that is not a number fails} -body {
    measure::one_pole 10e6 1000 40e6 nan
} -returnCodes error -match glob -result {*positive numbers*}

test cubic-known {c3 of -4 is read back from the fundamental's gain at two levels} -body {
    set gain {{a c3} {expr {0.01 * (1.0 + 0.75 * $c3 * $a * $a)}}}
    set compressing [measure::cubic_from_compression 0.02 [apply $gain 0.02 -4.0] 0.07 [apply $gain 0.07 -4.0]]
    set expanding [measure::cubic_from_compression 0.02 [apply $gain 0.02 4.0] 0.07 [apply $gain 0.07 4.0]]
    list [close_to $compressing -4.0 1e-9] [close_to $expanding 4.0 1e-9]
} -result {1 1}

test cubic-levels {levels given the wrong way round fail} -body {
    measure::cubic_from_compression 0.07 0.0099 0.02 0.01
} -returnCodes error -match glob -result {*too close*}

test iip3-worse-side {the lower intercept is taken, whichever side holds the larger product} -body {
    set expected [expr {-30.0 + 10.0 * log10(1.0 / 2e-3)}]
    lassign [two_tone_wave 1e-3 2e-3] times values
    set first [measure::iip3_dbm $times $values -30 10e6 15e6]
    lassign [two_tone_wave 2e-3 1e-3] times values
    set second [measure::iip3_dbm $times $values -30 10e6 15e6]
    list [close_to $first $expected 0.01] [close_to $second $expected 0.01]
} -result {1 1}

test iip3-off-grid {tones whose spacing does not divide the IF fail} -body {
    lassign [two_tone_wave 1e-3 1e-3] times values
    measure::iip3_dbm $times $values -30 10e6 13e6
} -returnCodes error -match glob -result {*not on one grid*}

test source-dbm-inverse {source_dbm undoes source_amplitude} -body {
    close_to [measure::source_dbm [measure::source_amplitude -17.5]] -17.5 1e-9
} -result 1

# MODEL AGAINST ITS EQUATIONS

test model-gain-product {the model's gain is A_match x Gdel x Zconv under its IF pole} -body {
    set expected [expr {1.5 * 0.01 * 800 / sqrt(1.0 + pow(10e6 / 1e9, 2))}]
    set half [tone_gain -40 gdel 0.005]
    list [close_to [tone_gain -40] $expected [expr {0.005 * $expected}]] \
        [close_to $half [expr {0.5 * $expected}] [expr {0.0025 * $expected}]]
} -result {1 1}

test model-pole {the IF pole takes 3 dB at its own frequency} -body {
    set flat [tone_gain -40]
    set pole [tone_gain -40 fp_hz 10e6]
    close_to [expr {$pole / $flat}] [expr {1.0 / sqrt(2.0)}] 0.01
} -result 1

test model-offset-sign {the offset falls by one step a code from off0 at midscale} -body {
    list [close_to [mean_output 16] 0.002 1e-6] [close_to [mean_output 18] 0.0 1e-6] \
        [close_to [mean_output 14] 0.004 1e-6] [close_to [mean_output 0] 0.018 1e-6]
} -result {1 1 1 1}

test model-iip3 {a cubic of -4 per V^2 at unit A_match gives its textbook intercept} -body {
    write_params a_match 1.0 c3_per_v2 -4.0
    set expected [measure::source_dbm [expr {sqrt(4.0 / (3.0 * 4.0))}]]
    set amplitude [measure::source_amplitude -30]
    lassign [model::run_model $work twotone 2.43e9 2.4425e9 [list 2.44e9 $amplitude 2.445e9 $amplitude] 400e-9] \
        times values
    close_to [measure::iip3_dbm $times $values -30 10e6 15e6] $expected 0.1
} -result 1

# One side's current stops at the sink current, the other's does not, so the
# fundamental of a tone at twice the clip is that of the piecewise curve.
test model-clip {a tone at twice the clip gives the fundamental of the one-sided clip} -body {
    set steps 20000
    set sum 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set phase [expr {2.0 * [pi] * ($k + 0.5) / $steps}]
        set current [expr {2.0 * cos($phase)}]
        set p [expr {min($current, 1.0)}]
        set n [expr {min(-$current, 1.0)}]
        set sum [expr {$sum + 0.5 * ($p - $n) * cos($phase)}]
    }
    set ratio [expr {2.0 * $sum / $steps / 2.0}]
    set dbm -40
    set amplitude [measure::source_amplitude $dbm]
    set isink [expr {0.5 * 1.5 * 0.01 * $amplitude}]
    set linear [tone_gain $dbm]
    set clipped [tone_gain $dbm isink_a $isink]
    close_to [expr {$clipped / $linear}] $ratio 0.005
} -result 1

# PARAMETER FILES

test model-missing-file {a missing parameter file stops the model} -body {
    file delete -force [file join $work model.params]
    model::run_model $work missing 2.43e9 2.44e9 {} 10e-9
} -returnCodes error -match glob -result {*model run missing failed*}

test model-garbled-value {a garbled value stops the model} -body {
    write_params zconv_ohm 8OO
    model::run_model $work garbled 2.43e9 2.44e9 {} 10e-9
} -returnCodes error -match glob -result {*model run garbled failed*}

test model-missing-name {a parameter left out stops the model} -body {
    write_params c3_per_v2 -
    model::run_model $work lacking 2.43e9 2.44e9 {} 10e-9
} -returnCodes error -match glob -result {*model run lacking failed*}

test model-outside-band {a carrier outside the tables stops the model} -body {
    write_params
    model::run_model $work outside 2.33e9 2.34e9 {} 10e-9
} -returnCodes error -match glob -result {*model run outside failed*}

test model-log-says-why {the model's log names the garbled line} -body {
    write_params zconv_ohm 8OO
    catch {model::run_model $work garbled 2.43e9 2.44e9 {} 10e-9}
    set channel [open [file join $work garbled.log] r]
    set text [read $channel]
    close $channel
    string match {*garbled line: zconv_ohm 8OO*} $text
} -result 1

file delete -force $work
cleanupTests

package require Tcl 8.6

namespace eval ::trim {
    variable lowest 0
    variable highest 31
    variable stepLow 0.4    ;# mV, against a measured step of 1.4 to 1.7 mV with the LO on
    variable stepHigh 5.0   ;# mV
}

# READINGS

proc ::trim::reading_value {code text} {
    set text [string trim $text]
    if {$text eq ""} {
        return -code error -errorcode {TRIM MISSING} "trim: no reading at code $code"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $number $text] || !(abs(double($text)) < Inf)} {
        return -code error -errorcode {TRIM GARBLED} "trim: garbled reading at code $code: \"$text\""
    }
    return [expr {double($text)}]
}

# Every code is read at most once, so the cache is the record of the search.
proc ::trim::read_code {reader cacheName code} {
    upvar 1 $cacheName cache
    if {![dict exists $cache $code]} {
        dict set cache $code [reading_value $code [{*}$reader $code]]
    }
    return [dict get $cache $code]
}

# SEARCH

proc ::trim::search {reader} {
    variable lowest
    variable highest
    set readings [dict create]

    # bit by bit from the MSB, so midscale (16) is read first
    # A higher code lowers the reading, so a positive reading keeps the bit.
    set code 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[read_code $reader readings $trial] > 0} {
            set code $trial
        }
    }

    # The bit search never reads code 0, so the last code is read with both
    # its neighbours and the one nearest zero is kept.
    set best ""
    for {set candidate [expr {$code - 1}]} {$candidate <= $code + 1} {incr candidate} {
        if {$candidate < $lowest || $candidate > $highest} continue
        set value [read_code $reader readings $candidate]
        if {$best eq "" || abs($value) < abs([dict get $readings $best])} {
            set best $candidate
        }
    }

    # A dead or reversed DAC, or an offset beyond the range, must not be written out.
    check_step $readings $best
    return [dict create code $best readings $readings]
}

# RANGE CHECK

# The step is taken to the read neighbour whose reading is larger in magnitude,
# which on a working DAC is the one away from the null. A higher code must
# lower the reading by a step in the expected range, and the chosen reading
# must lie within that step of zero.
proc ::trim::check_step {readings best} {
    variable stepLow
    variable stepHigh
    set neighbour ""
    foreach candidate [list [expr {$best - 1}] [expr {$best + 1}]] {
        if {![dict exists $readings $candidate]} continue
        if {$neighbour eq ""
            || abs([dict get $readings $candidate]) > abs([dict get $readings $neighbour])} {
            set neighbour $candidate
        }
    }
    if {$neighbour eq ""} {
        return -code error -errorcode {TRIM RANGE} "trim: no neighbour of code $best was read"
    }

    set lower [expr {min($best, $neighbour)}]
    set higher [expr {max($best, $neighbour)}]
    set step [expr {[dict get $readings $lower] - [dict get $readings $higher]}]
    if {$step < $stepLow || $step > $stepHigh} {
        return -code error -errorcode {TRIM RANGE} \
            [format "trim: the DAC step from code %d to %d is %.3f mV, outside %.1f to %.1f mV" \
                 $lower $higher $step $stepLow $stepHigh]
    }

    set value [dict get $readings $best]
    if {abs($value) > $step} {
        return -code error -errorcode {TRIM RANGE} \
            [format "trim: offset beyond the range, %.3f mV left at code %d with a step of %.3f mV" $value $best $step]
    }
}

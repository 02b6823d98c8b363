package require Tcl 8.6

namespace eval ::trim {
    variable lowest 0
    variable highest 31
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

    # range check at the ends
    if {$best == $lowest || $best == $highest} {
        set neighbour [expr {$best == $lowest ? $lowest + 1 : $highest - 1}]
        set value [dict get $readings $best]
        set step [expr {abs($value - [dict get $readings $neighbour])}]
        if {abs($value) > $step} {
            return -code error -errorcode {TRIM RANGE} \
                [format "trim: offset beyond the range, %.3f mV left at code %d with a step of %.3f mV" $value $best $step]
        }
    }

    return [dict create code $best readings $readings]
}

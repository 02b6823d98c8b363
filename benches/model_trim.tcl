set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]
source [file join $here .. trim trim.tcl]

# The model's IF offset at one code, averaged like a transistor reading.
proc ::model::offset_text {folder code} {
    variable offsetStop
    lassign [run_model $folder offset_$code $model::loHz $model::rfHz {} $offsetStop $code] times values
    return [format %.6f [expr {1e3 * [offset_mean $times $values]}]]
}

proc ::model::trim_main {} {
    set folder [file normalize [setting SIGNOFF_DIR]]
    file mkdir $folder
    compile $folder
    set parameters [parameters $folder]
    set result [trim::search [list ::model::offset_text $folder]]
    set code [dict get $result code]
    set readings [dict get $result readings]
    return [list [expr {abs([dict get $readings 16])}] [expr {abs([dict get $readings $code])}] $code \
                [expr {1e3 * [dict get $parameters off0]}] [expr {1e3 * [dict get $parameters step]}]]
}

if {[catch {model::trim_main} figures]} {
    puts stderr $figures
    exit 1
}
lassign $figures untrimmed trimmed code off0 step
puts [format "offset_untrimmed_mv = %.4f" $untrimmed]
puts [format "offset_trimmed_mv = %.4f" $trimmed]
puts "code = $code"
puts [format "off0_mv = %.4f" $off0]
puts [format "step_mv = %.4f" $step]

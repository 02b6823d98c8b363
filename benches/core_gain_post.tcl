source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh benches/core_gain_post.tcl IF_DATA GATE_DATA"
    exit 2
}
lassign $argv ifPath gatePath

# The gate tone is taken over one IF period, which holds whole periods of the RF and of any LO feedthrough.
try {
    lassign [measure::read_wave $ifPath] times values
    set output [measure::tone_amplitude $times $values $measure::ifHz]
    lassign [measure::read_wave $gatePath] times values
    set input [measure::tone_amplitude $times $values 2.44e9 [expr {1.0 / $measure::ifHz}]]
    if {!($input > 0) || !($output > 0)} {
        error "core gain: no tone at the gates or at the IF"
    }
} on error message {
    puts stderr $message
    exit 1
}

puts [format "gate_mv = %.4f" [expr {$input * 1e3}]]
puts [format "core_gain_db = %.3f" [expr {20.0 * log10($output / $input)}]]

source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh benches/conv_gain_post.tcl IF_DATA RF_DBM"
    exit 2
}
lassign $argv path dbm

try {
    lassign [measure::read_wave $path] times values
    set frequency [measure::if_frequency $times $values]
    set gain [measure::gain_db [measure::tone_amplitude $times $values $measure::ifHz] $dbm]
} on error message {
    puts stderr $message
    exit 1
}

puts [format "if_mhz = %.4f" [expr {$frequency / 1e6}]]
puts [format "cg_db = %.3f" $gain]

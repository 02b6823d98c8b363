source [file join [file dirname [file normalize [info script]]] measure.tcl]

if {$argc != 7} {
    puts stderr "usage: tclsh benches/p1db_post.tcl DIR REF_DBM REF_DATA DBM_A DATA_A DBM_B DATA_B"
    exit 2
}
set folder [lindex $argv 0]
lassign [lrange $argv 1 2] referenceDbm referenceFile

try {
    set referenceGain [measure::file_gain [file join $folder $referenceFile] $referenceDbm]
    set points {}
    foreach {dbm name} [lrange $argv 3 end] {
        lappend points $dbm [measure::file_gain [file join $folder $name] $dbm]
    }
    set level [measure::compression_input $referenceGain $points]
} on error message {
    puts stderr $message
    exit 1
}

puts [format "ip1db_dbm = %.3f" $level]

package require Tcl 8.6

set testDir [file dirname [file normalize [info script]]]
cd [file dirname $testDir]

# KNOWN MISSES

set missPath [file join $testDir known_misses]
if {![file isfile $missPath]} {
    puts stderr "all.tcl: $missPath is missing"
    exit 1
}
set known [dict create]
set channel [open $missPath r]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq "" || [string match #* $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts stderr "all.tcl: a known miss needs a name and a reason: \"$line\""
        exit 1
    }
    dict set known $name $reason
}
close $channel

# TEST FILES

# Each file runs in its own tclsh, so a file that crashes is counted as a
# failure instead of ending the run.
set files [lsort [glob -nocomplain -directory $testDir *.test]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test files in $testDir"
    exit 1
}

set failed {}
set skipped {}
set broken {}
array set totals {Total 0 Passed 0 Skipped 0 Failed 0}
foreach file $files {
    set name [file tail $file]
    set status 0
    try {
        set output [exec [info nameofexecutable] $file -verbose bps 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    foreach line [split $output \n] {
        if {![string match "++++ * PASSED" $line]} {
            puts $line
        }
    }

    set fileFailed {}
    set fileSkipped {}
    set filePassed 0
    set summary ""
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend fileFailed $test
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED:} $line -> test]} {
            lappend fileSkipped $test
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line]} {
            incr filePassed
        } elseif {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $line -> total passed skips fails]} {
            set summary [list $total $passed $skips $fails]
        }
    }

    if {$status != 0 || $summary eq ""} {
        lappend broken "$name (exit status $status, summary [expr {$summary eq "" ? "missing" : "present"}])"
        continue
    }
    lassign $summary total passed skips fails
    if {$total == 0 || $passed != $filePassed || $fails != [llength $fileFailed] || $skips != [llength $fileSkipped]
        || $total != $passed + $skips + $fails} {
        lappend broken "$name (its summary does not match the tests it reported)"
        continue
    }
    foreach {key value} [list Total $total Passed $passed Skipped $skips Failed $fails] {
        incr totals($key) $value
    }
    lappend failed {*}$fileFailed
    lappend skipped {*}$fileSkipped
}

# SUMMARY

# A skipped test did not run, so it counts against the run like a failure.
set unexpected {}
set listed {}
foreach test [concat $failed $skipped] {
    if {[dict exists $known $test]} {
        lappend listed $test
    } else {
        lappend unexpected $test
    }
}

puts [format "all.tcl: %d files, %d tests, %d passed, %d failed, %d skipped" \
          [llength $files] $totals(Total) $totals(Passed) $totals(Failed) $totals(Skipped)]
foreach test $listed {
    puts "known miss: $test ([dict get $known $test])"
}
foreach test [dict keys $known] {
    if {$test ni $listed} {
        puts "listed as a known miss but passed or absent: $test"
    }
}
foreach test $unexpected {
    puts "not passed: $test"
}
foreach entry $broken {
    puts "broken test file: $entry"
}

if {[llength $unexpected] > 0 || [llength $broken] > 0} {
    puts "all.tcl: FAILED"
    exit 1
}
puts "all.tcl: passed"

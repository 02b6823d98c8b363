# Set ::step_name before sourcing; it prefixes every message.

proc fail {message} {
    puts stderr "$::step_name: $message"
    exit 1
}

proc need_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    return $path
}

proc read_text {path} {
    set channel [open [need_file $path] r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a tool with its output in a log, and stop with the log's tail when it fails.
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail [lrange [split [string trimright [read_text $log] \n] \n] end-20 end]
        puts stderr [join $tail \n]
        fail "[lindex $args 0] failed, see $log"
    }
}

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]

namespace eval ::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable loHz 2.43e9
    variable rfHz 2.44e9
    variable poleHz 2.47e9       ;# second injected tone, 40 MHz IF, for the IF pole
    variable injectAmps 20e-6
    variable stopTime 250e-9
    variable offsetStop 30e-9
    variable offsetAverage 20e-9 ;# rounded down to whole LO periods
    variable bandStart 2.39e9
    variable bandStop 2.50e9
    variable bandPoints 23
    variable clipFraction 0.7    ;# gate level of the compression run, as a fraction of the clip
    variable smallBelow 10.0     ;# dB, the reference run under the compression run
    variable toneDbm -30.0       ;# each of the two tones
    variable toneLowHz 2.440e9
    variable toneHighHz 2.445e9
    variable gainDbm -40.0
}

proc ::model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model bench: $name is not set"
    }
    return $::env($name)
}

# DECKS

proc ::model::sources {} {
    variable root
    set netlist [setting SIGNOFF_NETLIST]
    set paths [list [setting SIGNOFF_HEADER] $netlist]
    if {![measure::defines $netlist drifold_core]} {
        lappend paths [file join $root netlist drifold_core.spice]
    }
    lappend paths [file join $root netlist drifold.spice] [file join $root benches fixture.spice]
    foreach path $paths {
        if {![file isfile $path] || ![file readable $path]} {
            error "model bench: cannot read $path"
        }
    }
    return $paths
}

# One ngspice batch run in the folder. Its log must hold no error and every
# file that the run is expected to write must exist.
proc ::model::simulate {folder name title body outputs} {
    set folder [file normalize $folder]
    set lines [list "* $title"]
    foreach path [sources] {
        lappend lines ".include \"[file normalize $path]\""
    }
    lappend lines {*}$body .end
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel

    # ngspice reads its start-up file from the folder that it runs in
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"
        "set ngbehavior=hsa"} \n]
    close $channel
    foreach output $outputs {
        file delete -force [file join $folder $output]
    }
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b $name.sp >& $log}]
    } finally {
        cd $here
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[measure::is_ngspice_error $line]} {
            error "model bench: $name: ngspice reported \"[string trim $line]\""
        }
    }
    if {$status} {
        error "model bench: $name: ngspice failed, see $log"
    }
    foreach output $outputs {
        if {![file isfile [file join $folder $output]]} {
            error "model bench: $name did not write $output"
        }
    }
    return $text
}

# A figure echoed by a deck as "name = value".
proc ::model::echoed {text name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $found] != 2 || ![measure::is_number [lindex $found 1]]} {
        error "model bench: no single reading of $name"
    }
    return [lindex $found 1]
}

# Two columns from wrdata of an .ac magnitude: frequency and value.
proc ::model::read_table {path} {
    lassign [measure::read_wave $path] frequencies values
    set rows {}
    foreach frequency $frequencies value $values {
        if {!($value > 0)} {
            error "model bench: $path holds a value that is not positive at $frequency Hz"
        }
        lappend rows $frequency $value
    }
    return $rows
}

proc ::model::table_value {rows frequency} {
    foreach {f value} $rows {
        if {abs($f - $frequency) <= 1e-6 * $frequency} {
            return $value
        }
    }
    error "model bench: no table row at $frequency Hz"
}

# BLOCK RUNS

proc ::model::small_signal {folder} {
    variable bandStart
    variable bandStop
    variable bandPoints
    set sweep [format "ac lin %d %g %g" $bandPoints $bandStart $bandStop]
    set body [list \
        ".param rf_scale=0" \
        "* LO STATE" \
        "* Zero holds every switch at VLOCM; 45 uA into LGP and out of LGN holds one switch a pair on." \
        "IHP 0 xdut.lgp DC 0" \
        "IHN xdut.lgn 0 DC 0" \
        "* RF GROUND AT SP AND SN" \
        "* Open until altered, and open at DC either way." \
        "VSSP xdut.xcore.sp nshp 0" \
        "VSSN xdut.xcore.sn nshn 0" \
        "CSHP nshp 0 1e-18" \
        "CSHN nshn 0 1e-18" \
        "* SINK READING" \
        "* Off until altered: then the switches are off and SP and SN are held at their own DC." \
        "RFSP xdut.xcore.sp nfsp 1e12" \
        "RFSN xdut.xcore.sn nfsn 1e12" \
        "VFSP nfsp 0 DC 0" \
        "VFSN nfsn 0 DC 0" \
        "RFLP xdut.lgp 0 1e12" \
        "RFLN xdut.lgn 0 1e12" \
        ".control" \
        "op" \
        "let sp_dc = v(xdut.xcore.sp)" \
        "let sn_dc = v(xdut.xcore.sn)" \
        "set sp_text = \$&sp_dc" \
        "set sn_text = \$&sn_dc" \
        "echo sp_dc = \$sp_text" \
        "echo sn_dc = \$sn_text" \
        "alter ihp dc = 45u" \
        "alter ihn dc = 45u" \
        $sweep \
        "let a_match = mag(v(xdut.gp) - v(xdut.gn)) / 0.5" \
        "wrdata a_match.txt a_match" \
        "alter cshp = 1u" \
        "alter cshn = 1u" \
        $sweep \
        "let gdel = mag(0.5 * (i(vssp) - i(vssn)) / (v(xdut.gp) - v(xdut.gn)))" \
        "wrdata gdel.txt gdel" \
        "alter ihp dc = 0" \
        "alter ihn dc = 0" \
        "alter rflp = 1" \
        "alter rfln = 1" \
        "alter rfsp = 1" \
        "alter rfsn = 1" \
        "alter vfsp dc = \$sp_text" \
        "alter vfsn dc = \$sn_text" \
        "op" \
        "let isink = -0.5 * (i(vfsp) + i(vfsn))" \
        "print isink" \
        ".endc"]
    set text [simulate $folder small_signal "Model parameters from .op and .ac: A_match, Gdel and the sink current" \
                  $body {a_match.txt gdel.txt}]
    set isink [echoed $text isink]
    if {!($isink > 0)} {
        error "model bench: the sink current reads $isink A"
    }
    return [dict create a_match [read_table [file join $folder a_match.txt]] \
                gdel [read_table [file join $folder gdel.txt]] isink $isink \
                sp_dc [echoed $text sp_dc] sn_dc [echoed $text sn_dc]]
}

proc ::model::transient {stop {print 50e-12}} {
    return [format "tran %g %g 0 20p" $print $stop]
}

# Zconv at 10 MHz and the IF pole from the 40 MHz tone, both injected at SP and SN.
proc ::model::injection {folder} {
    variable rfHz
    variable poleHz
    variable loHz
    variable injectAmps
    variable stopTime
    set body [list \
        ".param rf_scale=0" \
        ".options klu" \
        ".save v(ifp) v(ifn)" \
        "* INJECTION INTO SP AND SN" \
        [format "IINJP 0 xdut.xcore.sp DC 0 SIN(0 %g %g)" $injectAmps $rfHz] \
        [format "IINJN 0 xdut.xcore.sn DC 0 SIN(0 %g %g)" [expr {-$injectAmps}] $rfHz] \
        [format "IPOLEP 0 xdut.xcore.sp DC 0 SIN(0 %g %g)" $injectAmps $poleHz] \
        [format "IPOLEN 0 xdut.xcore.sn DC 0 SIN(0 %g %g)" [expr {-$injectAmps}] $poleHz] \
        ".control" \
        [transient $stopTime] \
        "let vif = v(ifp) - v(ifn)" \
        "linearize vif" \
        "wrdata injection.txt vif" \
        ".endc"]
    simulate $folder injection "Model parameters: Zconv and the IF pole from currents into SP and SN, LO on" \
        $body injection.txt
    lassign [measure::read_wave [file join $folder injection.txt]] times values
    set near [expr {[measure::tone_amplitude $times $values [expr {$rfHz - $loHz}] 100e-9] / $injectAmps}]
    set far [expr {[measure::tone_amplitude $times $values [expr {$poleHz - $loHz}] 100e-9] / $injectAmps}]
    lassign [measure::one_pole [expr {$rfHz - $loHz}] $near [expr {$poleHz - $loHz}] $far] zconv pole
    return [dict create zconv $zconv fp $pole zconv_10mhz $near]
}

# The core's compression with the LO on, referred to the gates, at a level
# under the clip and one 10 dB below it.
proc ::model::compression {folder small} {
    variable rfHz
    variable loHz
    variable clipFraction
    variable smallBelow
    variable stopTime
    set gate [expr {$clipFraction * [dict get $small isink] / [table_value [dict get $small gdel] $rfHz]}]
    set largeDbm [measure::source_dbm [expr {$gate / [table_value [dict get $small a_match] $rfHz]}]]
    set levels [list small [expr {$largeDbm - $smallBelow}] large $largeDbm]
    set body [list ".options klu" ".save v(ifp) v(ifn) v(xdut.gp) v(xdut.gn)" ".control"]
    foreach {name dbm} $levels {
        lappend body [format "alterparam rf_dbm=%.4f" $dbm] reset [transient $stopTime 10e-12] \
            "let vif = v(ifp) - v(ifn)" "let vgate = v(xdut.gp) - v(xdut.gn)" "linearize vif vgate" \
            "wrdata if_$name.txt vif" "wrdata gate_$name.txt vgate" "destroy all"
    }
    lappend body .endc
    simulate $folder compression "Model parameters: c3 from the core's compression with the LO on" \
        $body {if_small.txt gate_small.txt if_large.txt gate_large.txt}

    set gains {}
    set gates {}
    foreach name {small large} {
        lassign [measure::read_wave [file join $folder if_$name.txt]] times values
        set output [measure::tone_amplitude $times $values [expr {$rfHz - $loHz}] 100e-9]
        lassign [measure::read_wave [file join $folder gate_$name.txt]] times values
        set input [measure::tone_amplitude $times $values $rfHz 100e-9]
        lappend gates $input
        lappend gains [expr {$output / $input}]
    }
    lassign $gates smallGate largeGate
    lassign $gains smallGain largeGain
    set c3 [measure::cubic_from_compression $smallGate $smallGain $largeGate $largeGain]
    return [dict create c3 $c3 core_gain $smallGain large_dbm $largeDbm large_gate $largeGate]
}

# The mean of the IF over the last whole LO periods of a trim reading's window.
proc ::model::offset_mean {times values} {
    variable loHz
    variable offsetAverage
    set span [expr {int($offsetAverage * $loHz) / $loHz}]
    lassign [measure::last_span $times $values $span] spanTimes spanValues
    return [expr {[measure::integral $spanTimes $spanValues] / $span}]
}

# Offset at midscale and its neighbours, averaged like a trim reading.
proc ::model::offsets {folder} {
    variable loHz
    variable offsetStop
    set body [list ".param rf_scale=0" ".options klu" ".save v(ifp) v(ifn)" ".control"]
    foreach code {15 16 17} {
        lappend body "alterparam code=$code" reset [transient $offsetStop] "let vif = v(ifp) - v(ifn)" \
            "linearize vif" "wrdata offset_$code.txt vif" "destroy all"
    }
    lappend body .endc
    simulate $folder offsets "Model parameters: offset at codes 15, 16 and 17, LO on" \
        $body {offset_15.txt offset_16.txt offset_17.txt}
    set readings {}
    foreach code {15 16 17} {
        lappend readings [offset_mean {*}[measure::read_wave [file join $folder offset_$code.txt]]]
    }
    lassign $readings above middle below
    return [dict create off0 $middle step [expr {0.5 * ($above - $below)}]]
}

# The whole circuit at -40 dBm, for the gain that the model is compared with.
# The LO follows the channel, so the IF stays at 10 MHz.
proc ::model::transistor_gain {folder {frequency ""}} {
    variable rfHz
    variable loHz
    variable gainDbm
    variable stopTime
    if {$frequency eq ""} {
        set frequency $rfHz
    }
    set ifHz [expr {$rfHz - $loHz}]
    set name transistor_[format %.0f [expr {$frequency / 1e6}]]
    set body [list ".options klu" ".save v(ifp) v(ifn)" ".control" \
                  [format "alterparam f_rf=%.6e" $frequency] [format "alterparam f_lo=%.6e" [expr {$frequency - $ifHz}]] \
                  reset [transient $stopTime] "let vif = v(ifp) - v(ifn)" "linearize vif" "wrdata $name.txt vif" ".endc"]
    simulate $folder $name "Whole circuit conversion gain at -40 dBm, RF $frequency Hz, for the model's comparison" \
        $body $name.txt
    lassign [measure::read_wave [file join $folder $name.txt]] times values
    return [measure::gain_db [measure::tone_amplitude $times $values $ifHz 100e-9] $gainDbm]
}

# PARAMETER FILE

proc ::model::write_params {path parameters} {
    set lines [list "# Drifold model parameters, written by benches/model.tcl from its block runs" \
                   [format "# corner %s, seed %s" [setting SIGNOFF_CORNER] \
                        [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : "none"}]]]
    foreach {frequency value} [dict get $parameters a_match] {
        lappend lines [format "a_match %.6e %.9e" $frequency $value]
    }
    foreach {frequency value} [dict get $parameters gdel] {
        lappend lines [format "gdel %.6e %.9e" $frequency $value]
    }
    foreach {name key} {zconv_ohm zconv fp_hz fp c3_per_v2 c3 isink_a isink off0_v off0 step_v step} {
        lappend lines [format "%s %.9e" $name [dict get $parameters $key]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# MODEL RUNS

proc ::model::compile {folder} {
    variable root
    set sources [list [file join $root model drifold_rnm.sv] [file join $root model rnm_tb.sv] \
                     [file join $root rtl trimdec.sv]]
    if {[catch {exec iverilog -g2012 -o [file join $folder model.vvp] {*}$sources 2>@1} message]} {
        error "model bench: iverilog failed: $message"
    }
}

# The model in its folder, which must hold model.params. Tones are {hz amplitude ...}.
proc ::model::run_model {folder name loHz rfHz tones stop {code 16}} {
    lassign [concat $tones 0 0 0 0] f1 a1 f2 a2
    set folder [file normalize $folder]
    set out [file join $folder $name.txt]
    file delete -force $out
    set arguments [list +out=$out +code=$code +f_lo=$loHz +f_rf=$rfHz +f1=$f1 +a1=$a1 +f2=$f2 +a2=$a2 +stop=$stop]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec vvp -n model.vvp {*}$arguments >& $name.log}]
    } finally {
        cd $here
    }
    if {$status || ![file isfile $out]} {
        error "model bench: the model run $name failed, see [file join $folder $name.log]"
    }
    return [measure::read_wave $out]
}

proc ::model::model_gain {folder {frequency ""}} {
    variable rfHz
    variable loHz
    variable gainDbm
    variable stopTime
    if {$frequency eq ""} {
        set frequency $rfHz
    }
    set ifHz [expr {$rfHz - $loHz}]
    set amplitude [measure::source_amplitude $gainDbm]
    lassign [run_model $folder gain_model [expr {$frequency - $ifHz}] $frequency [list $frequency $amplitude] \
                 $stopTime] times values
    return [measure::gain_db [measure::tone_amplitude $times $values $ifHz 100e-9] $gainDbm]
}

proc ::model::model_iip3 {folder} {
    variable loHz
    variable toneDbm
    variable toneLowHz
    variable toneHighHz
    set amplitude [measure::source_amplitude $toneDbm]
    set tones [list $toneLowHz $amplitude $toneHighHz $amplitude]
    lassign [run_model $folder twotone_model $loHz [expr {0.5 * ($toneLowHz + $toneHighHz)}] $tones 400e-9] \
        times values
    set lowHz [expr {$toneLowHz - $loHz}]
    set highHz [expr {$toneHighHz - $loHz}]
    return [list [measure::iip3_dbm $times $values $toneDbm $lowHz $highHz] \
                [measure::two_tone $times $values $lowHz $highHz]]
}

# MAIN

proc ::model::parameters {folder} {
    set small [small_signal $folder]
    set injected [injection $folder]
    set compressed [compression $folder $small]
    set offset [offsets $folder]
    set parameters [dict merge $small $injected $compressed $offset]
    write_params [file join $folder model.params] $parameters
    return $parameters
}

proc ::model::main {} {
    variable rfHz
    set folder [file normalize [setting SIGNOFF_DIR]]
    file mkdir $folder
    compile $folder
    set parameters [parameters $folder]

    set modelGain [model_gain $folder]
    lassign [model_iip3 $folder] iip3 levels
    set transistorGain [transistor_gain $folder]

    # Norton pair check: the gate-driven core against Gdel x Zconv at 10 MHz
    set norton [expr {[table_value [dict get $parameters gdel] $rfHz] * [dict get $parameters zconv_10mhz]}]
    set nortonError [expr {20.0 * log10($norton / [dict get $parameters core_gain])}]

    return [list $iip3 $modelGain $transistorGain $nortonError [dict merge $parameters $levels]]
}

# The tests source this file for its procedures.
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}
if {[catch {model::main} figures]} {
    puts stderr $figures
    exit 1
}
lassign $figures iip3 modelGain transistorGain nortonError parameters
puts [format "iip3_dbm = %.3f" $iip3]
puts [format "gain_error_db = %.4f" [expr {abs($modelGain - $transistorGain)}]]
puts [format "model_gain_db = %.4f" $modelGain]
puts [format "transistor_gain_db = %.4f" $transistorGain]
puts [format "norton_error_db = %.4f" $nortonError]
puts [format "a_match = %.5f" [model::table_value [dict get $parameters a_match] $model::rfHz]]
puts [format "gdel_ms = %.5f" [expr {1e3 * [model::table_value [dict get $parameters gdel] $model::rfHz]}]]
foreach {name key scale format} {zconv_ohm zconv 1 %.3f fp_mhz fp 1e-6 %.3f c3_per_v2 c3 1 %.4f
    isink_ma isink 1e3 %.5f off0_mv off0 1e3 %.4f step_mv step 1e3 %.4f compression_dbm large_dbm 1 %.3f} {
    puts [format "$name = $format" [expr {$scale * [dict get $parameters $key]}]]
}
foreach name {low high low_product high_product} {
    puts [format "${name}_dbv = %.3f" [expr {20.0 * log10([dict get $parameters $name])}]]
}

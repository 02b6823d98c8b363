set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]

namespace eval ::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable loHz 2.43e9
    variable rfHz 2.44e9
    variable poleHz 2.47e9       ;# second injected tone, 40 MHz IF, for the IF pole
    variable injectAmps 20e-6
    variable readSpan 100e-9     ;# one IF period, over which every tone is read
    # Every transient settles for 20 ns before its reading. The IF pole and the self-bias
    # loop (crossing near 12 MHz) are fast, and an LO that starts at zero kicks its 2.4 pF
    # and 10 kohm coupling by only 0.3 % of its swing. What still settles after 20 ns moves
    # iip3_dbm and gain_error_db by under 0.05 dB at every corner.
    variable stopTime 120e-9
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
    variable fileNames {zconv_ohm zconv fp_hz fp c3_per_v2 c3 isink_a isink off0_v off0 step_v step}
}

# PHYSICAL RANGE
# A parameter outside its bound is not a reading of this circuit, so the bench stops
# before it prints a figure. Each bound holds for any corner.
namespace eval ::model {
    variable thermalVolts [expr {1.380649e-23 * 233.15 / 1.602176634e-19}] ;# kT/q at -40 C

    # IF load a side, 1 kohm (0.82 kohm at passives low and -40 C, 1.17 kohm at passives
    # high and 85 C), beside 5 kohm of the bench's 10 kohm
    variable sideLoadLow [expr {1.0 / (1.0 / 820.0 + 1.0 / 5e3)}]
    variable sideLoadHigh [expr {1.0 / (1.0 / 1170.0 + 1.0 / 5e3)}]

    # A sink is whole fingers of the 20 uA reference diode, less a quarter for the copy at the corners.
    variable isinkLow 15e-6
    # A sink's DC leaves through its side's IF load, which cannot drop more than 1.98 V across 0.82 kohm.
    variable isinkHigh [expr {1.98 / 820.0}]
    # The nfet alone at gm/Id of at least 1/Vov, with Vov under 1.6 V because its gate sits at
    # its own drain, on a side's 0.8 mA of the tail. Gdel is over the differential gate voltage,
    # so it is half of a side's gm.
    variable gdelLow [expr {0.8e-3 / 1.6 / 2.0}]
    # Both fets of a side at the weak-inversion limit of gm/Id, q/kT at -40 C, on the same 0.8 mA.
    variable gdelHigh [expr {2.0 * 0.8e-3 / $thermalVolts / 2.0}]
    # Lossless commutation into the highest load, 2 x (2/pi) x Reff.
    variable zconvHigh [expr {2.0 * 2.0 / acos(-1.0) * $sideLoadHigh}]
    # A tenth of the least commutated load. A quad that hands on less of the current at SP and SN
    # is not switching it, and most of it returns through cc.
    variable zconvLow [expr {0.1 * 2.0 * 2.0 / acos(-1.0) * $sideLoadLow}]
    # |c3| v^2 at the compression run's gate level. Past 4/9 the fundamental of g v (1 + c3 v^2)
    # falls as v rises, so the cubic no longer describes a compressing stage.
    variable cubicHigh [expr {4.0 / 9.0}]
    # The parameters' own errors (A_match against the running gate, the Norton pair) come to
    # under 0.5 dB. At 3 dB apart the model describes another circuit than the one that ran.
    variable gainErrorHigh 3.0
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
    return [dict create a_match [read_table [file join $folder a_match.txt]] \
                gdel [read_table [file join $folder gdel.txt]] isink [echoed $text isink] \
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
    variable readSpan
    set body [list \
        ".param rf_scale=0" \
        ".options klu" \
        ".save v(ifp) v(ifn)" \
        "* INJECTION INTO SP AND SN" \
        [format "IINJP 0 xdut.xcore.sp DC 0 SIN(0 %g %g)" $injectAmps $rfHz] \
        [format "IINJN 0 xdut.xcore.sn DC 0 SIN(0 %g %g)" [expr {-$injectAmps}] $rfHz] \
        [format "IPOLEP 0 xdut.xcore.sp DC 0 SIN(0 %g %g)" $injectAmps $poleHz] \
        [format "IPOLEN 0 xdut.xcore.sn DC 0 SIN(0 %g %g)" [expr {-$injectAmps}] $poleHz] \
        "* GATES AT RF GROUND" \
        "* Gdel is the current per volt at the gates, so its load is taken with the gate voltage held." \
        "* Through Cgd the injected current would otherwise move the gates across the match's 200 ohm." \
        "CGHP xdut.gp 0 1u" \
        "CGHN xdut.gn 0 1u" \
        ".control" \
        [transient $stopTime] \
        "let vif = v(ifp) - v(ifn)" \
        "linearize vif" \
        "wrdata injection.txt vif" \
        ".endc"]
    simulate $folder injection "Model parameters: Zconv and the IF pole from currents into SP and SN, LO on, gates held" \
        $body injection.txt
    lassign [measure::read_wave [file join $folder injection.txt]] times values
    set near [expr {[measure::tone_amplitude $times $values [expr {$rfHz - $loHz}] $readSpan] / $injectAmps}]
    set far [expr {[measure::tone_amplitude $times $values [expr {$poleHz - $loHz}] $readSpan] / $injectAmps}]
    lassign [measure::one_pole [expr {$rfHz - $loHz}] $near [expr {$poleHz - $loHz}] $far] zconv pole
    return [dict create zconv $zconv fp $pole zconv_10mhz $near]
}

# The core's compression with the LO on, referred to the gates, at a level
# under the clip and one 10 dB below it.
# Gate amplitude of the compression run, a fraction of the level at which a side's RF current
# reaches its sink current.
proc ::model::compression_gate {parameters} {
    variable rfHz
    variable clipFraction
    return [expr {$clipFraction * [dict get $parameters isink] / [table_value [dict get $parameters gdel] $rfHz]}]
}

proc ::model::compression {folder small} {
    variable rfHz
    variable loHz
    variable smallBelow
    variable stopTime
    variable readSpan
    set gate [compression_gate $small]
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
        set output [measure::tone_amplitude $times $values [expr {$rfHz - $loHz}] $readSpan]
        lassign [measure::read_wave [file join $folder gate_$name.txt]] times values
        set input [measure::tone_amplitude $times $values $rfHz $readSpan]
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
    variable readSpan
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
    return [measure::gain_db [measure::tone_amplitude $times $values $ifHz $readSpan] $gainDbm]
}

# PARAMETER FILE

proc ::model::write_params {path parameters} {
    variable fileNames
    set lines [list "# Drifold model parameters, written by benches/model.tcl from its block runs" \
                   [format "# corner %s, seed %s" [setting SIGNOFF_CORNER] \
                        [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none"}]]]
    foreach {frequency value} [dict get $parameters a_match] {
        lappend lines [format "a_match %.6e %.9e" $frequency $value]
    }
    foreach {frequency value} [dict get $parameters gdel] {
        lappend lines [format "gdel %.6e %.9e" $frequency $value]
    }
    foreach {name key} $fileNames {
        lappend lines [format "%s %.9e" $name [dict get $parameters $key]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# The parameters of a file as the bench's dict, tables as frequency and value pairs.
proc ::model::read_params {path} {
    variable fileNames
    if {![file isfile $path] || ![file readable $path]} {
        error "model bench: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters [dict create a_match {} gdel {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string match #* [lindex $fields 0]]} continue
        set name [lindex $fields 0]
        set numbers [lrange $fields 1 end]
        set table [expr {$name in {a_match gdel}}]
        if {$table} {
            set key $name
        } elseif {[dict exists $fileNames $name]} {
            set key [dict get $fileNames $name]
        } else {
            error "model bench: $path line $number holds an unknown parameter: \"$line\""
        }
        if {[llength $numbers] != ($table ? 2 : 1)} {
            error "model bench: $path line $number is garbled: \"$line\""
        }
        foreach value $numbers {
            if {![measure::is_number $value]} {
                error "model bench: $path line $number is garbled: \"$line\""
            }
        }
        if {$table} {
            dict lappend parameters $key {*}$numbers
        } else {
            dict set parameters $key [lindex $numbers 0]
        }
    }
    return $parameters
}

# RANGE CHECKS

proc ::model::bounded {name value unit low high} {
    if {![measure::is_number $value]} {
        error "model bench: $name reads \"$value\", which is not a number"
    }
    if {$low ne "" && !($value >= $low)} {
        error [format "model bench: %s = %.4g %s, below its lower bound of %.4g %s" $name $value $unit $low $unit]
    }
    if {$high ne "" && !($value <= $high)} {
        error [format "model bench: %s = %.4g %s, above its upper bound of %.4g %s" $name $value $unit $high $unit]
    }
}

# The bench checks the sink current and Gdel as soon as they are read, because the
# compression run's level is set from them.
proc ::model::check_parameters {parameters {keys {isink gdel zconv c3}}} {
    variable isinkLow
    variable isinkHigh
    variable gdelLow
    variable gdelHigh
    variable zconvLow
    variable zconvHigh
    variable cubicHigh
    set needed $keys
    if {"c3" in $keys} {
        lappend needed isink gdel
    }
    foreach key [lsort -unique $needed] {
        if {![dict exists $parameters $key]} {
            error "model bench: the parameters hold no $key"
        }
    }
    if {"isink" in $keys} {
        bounded isink [dict get $parameters isink] A $isinkLow $isinkHigh
    }
    if {"gdel" in $keys} {
        set rows [dict get $parameters gdel]
        if {[llength $rows] == 0 || [llength $rows] % 2} {
            error "model bench: the gdel table is empty or garbled"
        }
        foreach {frequency value} $rows {
            bounded [format "gdel at %.4f GHz" [expr {$frequency / 1e9}]] $value S $gdelLow $gdelHigh
        }
    }
    if {"zconv" in $keys} {
        bounded zconv [dict get $parameters zconv] ohm $zconvLow $zconvHigh
    }
    if {"c3" ni $keys} {
        return
    }

    set c3 [dict get $parameters c3]
    bounded c3 $c3 /V^2 "" ""
    if {!($c3 < 0)} {
        error [format "model bench: c3 = %.4g /V^2, not below its bound of 0, so the stage does not compress" $c3]
    }
    set gate [compression_gate $parameters]
    set cubic [expr {abs($c3) * $gate * $gate}]
    if {!($cubic <= $cubicHigh)} {
        error [format "model bench: c3 = %.4g /V^2 gives |c3| v^2 = %.4g at the compression run's %.4g V, above its bound of %.4g" \
                   $c3 $cubic $gate $cubicHigh]
    }
}

# The model's gain against the transistors', in dB, returned as the magnitude of the difference.
proc ::model::check_gain {modelGain transistorGain} {
    variable gainErrorHigh
    bounded "model gain" $modelGain dB "" ""
    bounded "transistor gain" $transistorGain dB "" ""
    set difference [expr {abs($modelGain - $transistorGain)}]
    if {!($difference <= $gainErrorHigh)} {
        error [format "model bench: model gain %.3f dB against %.3f dB on transistors, %.3f dB apart, above its bound of %.4g dB" \
                   $modelGain $transistorGain $difference $gainErrorHigh]
    }
    return $difference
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
    variable readSpan
    if {$frequency eq ""} {
        set frequency $rfHz
    }
    set ifHz [expr {$rfHz - $loHz}]
    set amplitude [measure::source_amplitude $gainDbm]
    lassign [run_model $folder gain_model [expr {$frequency - $ifHz}] $frequency [list $frequency $amplitude] \
                 $stopTime] times values
    return [measure::gain_db [measure::tone_amplitude $times $values $ifHz $readSpan] $gainDbm]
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
    check_parameters $small {isink gdel}
    set injected [injection $folder]
    set compressed [compression $folder $small]
    set offset [offsets $folder]
    set parameters [dict merge $small $injected $compressed $offset]
    write_params [file join $folder model.params] $parameters
    check_parameters $parameters {zconv c3}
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
    set gainError [check_gain $modelGain $transistorGain]

    # Norton pair check: the gate-driven core against Gdel x Zconv at 10 MHz
    set norton [expr {[table_value [dict get $parameters gdel] $rfHz] * [dict get $parameters zconv_10mhz]}]
    set nortonError [expr {20.0 * log10($norton / [dict get $parameters core_gain])}]

    return [list $iip3 $gainError $modelGain $transistorGain $nortonError [dict merge $parameters $levels]]
}

# The tests source this file for its procedures.
if {[file normalize $::argv0] ne [file normalize [info script]]} {
    return
}
if {[catch {model::main} figures]} {
    puts stderr $figures
    exit 1
}
lassign $figures iip3 gainError modelGain transistorGain nortonError parameters
puts [format "iip3_dbm = %.3f" $iip3]
puts [format "gain_error_db = %.4f" $gainError]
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

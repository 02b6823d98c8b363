namespace eval ::layout::dac {
    # ARRAY
    variable columns 6                  ;# four unit columns and a dummy column on each side
    variable rows 10                    ;# eight unit rows and a dummy row above and below
    variable unit_width 11.0
    variable unit_height 6.8            ;# set by ten met3 tracks a row, not by the devices
    variable units 31

    # UNIT CELL, IN UNIT COORDINATES
    variable sink_left 0.35
    variable cascode_left 7.38
    variable steer_left 8.96
    variable device_center 2.30         ;# sink and cascode
    variable steern_center 2.05
    variable steerp_center 3.55
    variable ncd_strap {0.65 0.95}
    variable nbd_strap {4.65 4.95}
    variable tap_center 0.27
    variable t_channel 8.70             ;# met2 jog from the steerP gate
    variable tb_channel 10.105          ;# met2 jog from the steerN gate
    variable slots {0.05 0.70 1.35 2.80 4.25 4.90 5.55 6.20}

    # REFERENCES
    variable reference_rows 5
    variable reference_height 3.2
    variable reference_center 1.6
    variable reference_gap 0.45         ;# as between unit sink and cascode
    variable sinks_per_row 4

    # BLOCK
    variable array_x 5.0
    variable array_y 17.6
    variable reference_y 1.6
    variable bus_height 2.0
    variable trunk {NCD {1.0 1.5} IFP {2.0 2.5} IFN {3.0 3.5} NBD {4.0 4.5}}
}

# VIAS
# Enclosures follow the kit's via1_draw and via2_draw.
proc ::layout::dac_via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc ::layout::dac_via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc ::layout::dac_via1_area {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc ::layout::dac_via2_area {x1 y1 x2 y2} {
    rect via2 $x1 $y1 $x2 $y2
    rect metal2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# A p-tap strip 0.41 um across, contacted up to metal1 along its length.
proc ::layout::dac_tap {x1 y1 x2 y2} {
    set cx1 [expr {$x1 + 0.12}]
    set cy1 [expr {$y1 + 0.12}]
    set cx2 [expr {$x2 - 0.12}]
    set cy2 [expr {$y2 - 0.12}]
    rect mcon $cx1 $cy1 $cx2 $cy2
    rect psubdiffcont $cx1 $cy1 $cx2 $cy2
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$cx1 - 0.08}] [expr {$cy1 - 0.08}] [expr {$cx2 + 0.08}] [expr {$cy2 + 0.08}]
    rect metal1 [expr {$cx1 - 0.06}] [expr {$cy1 - 0.06}] [expr {$cx2 + 0.06}] [expr {$cy2 + 0.06}]
}

# An nfet placed by the left edge of its diffusion and the centre line of its channel.
# Source and drain strips then sit at left + 0.145 + k * (l + 0.29).
proc ::layout::dac_nfet {name left center w l nf topc botc} {
    set below [expr {$w / 2.0 + ($botc ? 0.44 : 0.13)}]
    ::layout::device sky130_fd_pr__nfet_01v8 $name [on_grid $left] [on_grid [expr {$center - $below}]] \
        w $w l $l nf $nf guard 0 topc $topc botc $botc
}

proc ::layout::dac_strip {left l k} {
    return [expr {$left + 0.145 + $k * ($l + 0.29)}]
}

# UNIT CELL
# index is the unit number, or -1 for a dummy with every terminal tied to VSS.
proc ::layout::dac_unit {tag x y index slot_pair right_edge} {
    namespace upvar ::layout::dac sink_left sink_left cascode_left cascode_left \
        steer_left steer_left device_center device_center steern_center steern_center \
        steerp_center steerp_center ncd_strap ncd_strap nbd_strap nbd_strap \
        tap_center tap_center t_channel t_channel tb_channel tb_channel

    set sink_x [expr {$x + $sink_left}]
    set cascode_x [expr {$x + $cascode_left}]
    set steer_x [expr {$x + $steer_left}]
    set yd [expr {$y + $device_center}]
    set yn [expr {$y + $steern_center}]
    set yp [expr {$y + $steerp_center}]

    dac_nfet xsink$tag $sink_x $yd 1.5 6 1 1 0
    dac_nfet xcascode$tag $cascode_x $yd 1.5 0.5 1 0 1
    dac_nfet xsteern$tag $steer_x $yn 1 0.15 1 0 1
    dac_nfet xsteerp$tag $steer_x $yp 1 0.15 1 1 0

    set sink_source [dac_strip $sink_x 6 0]
    set sink_drain [dac_strip $sink_x 6 1]
    set sink_gate [expr {$sink_x + 3.29}]
    set cascode_source [dac_strip $cascode_x 0.5 0]
    set cascode_drain [dac_strip $cascode_x 0.5 1]
    set cascode_gate [expr {$cascode_x + 0.54}]
    set steer_source [dac_strip $steer_x 0.15 0]
    set steer_drain [dac_strip $steer_x 0.15 1]
    set steer_gate [expr {$steer_x + 0.365}]

    # SINK SOURCE TO THE TAP IN LI
    rect locali [expr {$sink_source - 0.085}] [expr {$y + $tap_center}] \
        [expr {$sink_source + 0.085}] [expr {$yd - 0.6}]

    # SINK DRAIN TO CASCODE, CASCODE TO STEERING SOURCES
    rect metal1 [expr {$sink_drain - 0.115}] [expr {$yd - 0.15}] [expr {$cascode_source + 0.115}] [expr {$yd + 0.15}]
    rect metal1 [expr {$cascode_drain - 0.115}] [expr {$yd - 0.15}] [expr {$steer_source + 0.115}] [expr {$yd + 0.15}]
    rect metal1 [expr {$steer_source - 0.115}] [expr {$yn + 0.4}] [expr {$steer_source + 0.115}] [expr {$yp - 0.4}]

    set gate_n [expr {$yn - 0.775}]
    set gate_p [expr {$yp + 0.775}]
    if {$index < 0} {
        # TIES
        rect metal1 [expr {$sink_source - 0.115}] [expr {$yd + 0.6}] [expr {$sink_source + 0.4}] [expr {$yd + 1.14}]
        rect metal1 [expr {$sink_drain - 0.4}] [expr {$yd + 0.6}] [expr {$sink_drain + 0.115}] [expr {$yd + 1.14}]
        rect metal1 [expr {$cascode_source - 0.115}] [expr {$yd - 1.14}] [expr {$cascode_drain + 0.115}] [expr {$yd - 0.6}]
        rect metal1 [expr {$steer_source - 0.115}] [expr {$yn - 0.89}] [expr {$steer_drain + 0.115}] [expr {$yn - 0.4}]
        rect metal1 [expr {$steer_source - 0.115}] [expr {$yp + 0.4}] [expr {$steer_drain + 0.115}] [expr {$yp + 0.89}]
        return
    }

    # GATES TO THE BIAS STRAPS
    rect metal1 [expr {$sink_gate - 0.3}] [expr {$yd + 1.0}] [expr {$sink_gate + 0.3}] [expr {$y + [lindex $nbd_strap 0] + 0.1}]
    rect metal1 [expr {$cascode_gate - 0.23}] [expr {$y + [lindex $ncd_strap 1] - 0.1}] [expr {$cascode_gate + 0.23}] [expr {$yd - 1.0}]

    # STEERING DRAINS TO THE IF TRACKS
    dac_via1 $steer_drain $yn
    dac_via2 $steer_drain $yn
    dac_via1 $steer_drain $yp
    dac_via2 $steer_drain $yp

    # STEERING GATES TO THEIR TRACKS
    lassign $slot_pair t_slot tb_slot
    set t_y [expr {$y + $t_slot}]
    set tb_y [expr {$y + $tb_slot}]
    set t_x [expr {$x + $t_channel}]
    set tb_x [expr {$x + $tb_channel}]
    dac_via1 $steer_gate $gate_p
    rect metal2 [expr {$t_x - 0.14}] [expr {$gate_p - 0.13}] $steer_gate [expr {$gate_p + 0.13}]
    rect metal2 [expr {$t_x - 0.14}] [expr {min($t_y, $gate_p) - 0.13}] [expr {$t_x + 0.14}] [expr {max($t_y, $gate_p) + 0.13}]
    dac_via2 $t_x $t_y
    rect metal3 [expr {$t_x - 0.19}] [expr {$t_y - 0.15}] $right_edge [expr {$t_y + 0.15}]

    dac_via1 $steer_gate $gate_n
    rect metal2 $steer_gate [expr {$gate_n - 0.13}] [expr {$tb_x + 0.14}] [expr {$gate_n + 0.13}]
    rect metal2 [expr {$tb_x - 0.14}] [expr {min($tb_y, $gate_n) - 0.13}] [expr {$tb_x + 0.14}] [expr {max($tb_y, $gate_n) + 0.13}]
    dac_via2 $tb_x $tb_y
    rect metal3 [expr {$tb_x - 0.19}] [expr {$tb_y - 0.15}] $right_edge [expr {$tb_y + 0.15}]
}

# REFERENCE ROW
# Diode-connected nfets side by side, count instances of nf fingers each. Sources (odd strips)
# drop to the row's VSS strap, and drains (even strips) join the gate strap through a met2 bar
# at bar_offset from the channel centre. Returns the left end of the gate strap and the first drain.
proc ::layout::dac_reference {name first left y l nf count bar_offset} {
    namespace upvar ::layout::dac reference_center center reference_gap gap
    set yc [expr {$y + $center}]
    set bar_y [expr {$yc + $bar_offset}]
    set gate_y [expr {$yc + 1.025}]
    set pitch [expr {[dac_strip 0 $l $nf] + 0.145 + $gap}]

    for {set instance 0} {$instance < $count} {incr instance} {
        set x [expr {$left + $instance * $pitch}]
        dac_nfet $name[expr {$first + $instance}] $x $yc 1.5 $l $nf 1 0
        for {set k 0} {$k <= $nf} {incr k} {
            set strip [dac_strip $x $l $k]
            if {$k % 2} {
                rect metal1 [expr {$strip - 0.115}] [expr {$y + 0.3}] [expr {$strip + 0.115}] [expr {$yc - 0.6}]
            } else {
                dac_via1 $strip $bar_y
            }
        }
    }

    set first_drain [dac_strip $left $l 0]
    set last_drain [dac_strip [expr {$left + ($count - 1) * $pitch}] $l [expr {2 * ($nf / 2)}]]
    set first_pad [expr {$first_drain + 0.165}]
    set last_pad [expr {[dac_strip [expr {$left + ($count - 1) * $pitch}] $l $nf] - 0.165}]
    rect metal1 $first_pad [expr {$yc + 0.91}] $last_pad [expr {$yc + 1.14}]
    rect metal2 [expr {$first_drain - 0.13}] [expr {$bar_y - 0.13}] [expr {$last_drain + 0.13}] [expr {$bar_y + 0.13}]

    set tie_x [expr {$first_drain + ($l + 0.29) / 2.0}]
    dac_via1 $tie_x $gate_y
    rect metal2 [expr {$tie_x - 0.13}] [expr {$bar_y - 0.13}] [expr {$tie_x + 0.13}] [expr {$gate_y + 0.13}]
    return [list $first_pad $first_drain]
}

proc ::layout::draw_dac {} {
    namespace upvar ::layout::dac columns columns rows rows unit_width unit_width \
        unit_height unit_height units units slots slots steern_center steern_center \
        steerp_center steerp_center ncd_strap ncd_strap nbd_strap nbd_strap \
        tap_center tap_center steer_left steer_left reference_rows reference_rows \
        reference_height reference_height reference_center reference_center \
        reference_gap reference_gap sinks_per_row sinks_per_row array_x array_x \
        array_y array_y reference_y reference_y bus_height bus_height trunk trunk
    set per_row [expr {$columns - 2}]

    # OUTLINE
    set cascode_left [expr {$array_x + 0.35}]
    set sink_left [expr {[dac_strip $cascode_left 20 2] + 0.145 + 0.6}]
    set reference_right [expr {$sink_left + $sinks_per_row * ([dac_strip 0 6 1] + 0.145 + $reference_gap) - $reference_gap}]
    set array_right [expr {$array_x + $columns * $unit_width}]
    set width [on_grid [expr {max($reference_right, $array_right) + 1.2}]]
    set top_y [expr {$array_y + $rows * $unit_height}]
    set height [on_grid [expr {$top_y + 0.8}]]

    load dac
    set pins {}
    set ring_left 0.2
    set ring_right [expr {$width - 0.2}]

    # GUARD RING AND VSS BUS
    rect metal1 0 0 $width $bus_height
    rect metal2 0 0 $width $bus_height
    dac_via1_area 1.0 0.3 [expr {$width - 1.0}] [expr {$bus_height - 0.3}]
    dac_tap $ring_left 0.3 $ring_right 0.71
    dac_tap $ring_left 0.3 [expr {$ring_left + 0.41}] [expr {$height - 0.3}]
    dac_tap [expr {$ring_right - 0.41}] 0.3 $ring_right [expr {$height - 0.3}]
    dac_tap $ring_left [expr {$top_y + $tap_center - 0.205}] $ring_right [expr {$top_y + $tap_center + 0.205}]
    rect metal1 $ring_left [expr {$top_y + 0.07}] $ring_right [expr {$top_y + 0.47}]

    # REFERENCES
    # Each row holds two fingers of the cascode reference and four sink references drawn
    # exactly as the unit sink, so that the 20 to 1 ratio sees the same diffusion ends.
    lassign [dict get $trunk NCD] ncd_x1 ncd_x2
    lassign [dict get $trunk NBD] nbd_x1 nbd_x2
    for {set row 0} {$row < $reference_rows} {incr row} {
        set y [expr {$reference_y + $row * $reference_height}]
        dac_tap $ring_left [expr {$y + $tap_center - 0.205}] $ring_right [expr {$y + $tap_center + 0.205}]
        rect metal1 $ring_left [expr {$y + 0.07}] $ring_right [expr {$y + 0.47}]

        lassign [dac_reference xrefcascode $row $cascode_left $y 20 2 1 0.4] pad drain
        set gate_y [expr {$y + $reference_center + 1.025}]
        rect metal1 $ncd_x1 [expr {$gate_y - 0.115}] $pad [expr {$gate_y + 0.115}]
        dac_via1 [expr {($ncd_x1 + $ncd_x2) / 2.0}] $gate_y

        lassign [dac_reference xrefsink [expr {$sinks_per_row * $row}] $sink_left $y 6 1 $sinks_per_row -0.4] pad drain
        set bar_y [expr {$y + $reference_center - 0.4}]
        rect metal2 $nbd_x1 [expr {$bar_y - 0.13}] $drain [expr {$bar_y + 0.13}]
    }

    # UNIT ARRAY
    set index 0
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$array_y + $row * $unit_height}]
        dac_tap $ring_left [expr {$y + $tap_center - 0.205}] $ring_right [expr {$y + $tap_center + 0.205}]
        rect metal1 $ring_left [expr {$y + 0.07}] $ring_right [expr {$y + 0.47}]
        set active_row [expr {$row > 0 && $row < $rows - 1}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$array_x + $column * $unit_width}]
            set active [expr {$active_row && $column > 0 && $column < $columns - 1 && $index < $units}]
            if {$active} {
                set slot_pair [lrange $slots [expr {2 * ($column - 1)}] [expr {2 * ($column - 1) + 1}]]
                dac_unit $index $x $y $index $slot_pair $width
                incr index
            } else {
                dac_unit _dummy${row}_$column $x $y -1 {} $width
            }
        }
        if {!$active_row} continue

        # ROW STRAPS AND IF TRACKS
        set strap_end [expr {$array_x + ($columns - 1) * $unit_width}]
        rect metal1 $nbd_x1 [expr {$y + [lindex $nbd_strap 0]}] $strap_end [expr {$y + [lindex $nbd_strap 1]}]
        dac_via1 [expr {($nbd_x1 + $nbd_x2) / 2.0}] [expr {$y + ([lindex $nbd_strap 0] + [lindex $nbd_strap 1]) / 2.0}]
        rect metal1 $ncd_x1 [expr {$y + [lindex $ncd_strap 0]}] $strap_end [expr {$y + [lindex $ncd_strap 1]}]
        dac_via1 [expr {($ncd_x1 + $ncd_x2) / 2.0}] [expr {$y + ([lindex $ncd_strap 0] + [lindex $ncd_strap 1]) / 2.0}]
        set track_end [expr {$array_x + ($columns - 2) * $unit_width + $steer_left + 0.585 + 0.19}]
        foreach {net offset} [list IFN $steern_center IFP $steerp_center] {
            lassign [dict get $trunk $net] x1 x2
            set ty [expr {$y + $offset}]
            rect metal3 $x1 [expr {$ty - 0.2}] $track_end [expr {$ty + 0.2}]
            dac_via2 [expr {($x1 + $x2) / 2.0}] $ty
        }
    }

    # TRUNKS
    set first_unit_y [expr {$array_y + $unit_height}]
    set last_unit_y [expr {$array_y + ($rows - 2) * $unit_height}]
    foreach {net offset} [list IFN $steern_center IFP $steerp_center] {
        lassign [dict get $trunk $net] x1 x2
        rect metal2 $x1 [expr {$first_unit_y + $offset - 0.2}] $x2 [expr {$last_unit_y + $offset + 0.2}]
    }
    set bottom_gate [expr {$reference_y + $reference_center + 1.025 - 0.2}]
    rect metal2 $ncd_x1 $bottom_gate $ncd_x2 [expr {$last_unit_y + [lindex $ncd_strap 1]}]
    set bottom_bar [expr {$reference_y + $reference_center - 0.4 - 0.2}]
    rect metal2 $nbd_x1 $bottom_bar $nbd_x2 [expr {$last_unit_y + [lindex $nbd_strap 1]}]

    # PINS
    set box [list 0.000 0.000 $width [on_grid $bus_height]]
    ::layout::pin VSS metal2 {*}$box
    dict set pins VSS [list metal2 {*}$box]

    set pin_row [expr {$array_y + ($rows / 2 - 1) * $unit_height}]
    foreach {net offset} [list IFP $steerp_center IFN $steern_center] {
        lassign [dict get $trunk $net] x1 x2
        set box [list 0.000 [on_grid [expr {$pin_row + $offset - 0.5}]] [on_grid $x2] [on_grid [expr {$pin_row + $offset + 0.5}]]]
        ::layout::pin $net metal3 {*}$box
        dac_via2_area [expr {$x1 + 0.1}] [expr {[lindex $box 1] + 0.2}] [expr {$x2 - 0.1}] [expr {[lindex $box 3] - 0.2}]
        dict set pins $net [list metal3 {*}$box]
    }

    foreach {net row} {NBD 3 NCD 2} {
        lassign [dict get $trunk $net] x1 x2
        set cy [expr {$reference_y + $row * $reference_height + $reference_center}]
        set box [list 0.000 [on_grid [expr {$cy - 0.5}]] [on_grid $x2] [on_grid [expr {$cy + 0.5}]]]
        ::layout::pin $net metal3 {*}$box
        dac_via2_area [expr {$x1 + 0.1}] [expr {[lindex $box 1] + 0.2}] [expr {$x2 - 0.1}] [expr {[lindex $box 3] - 0.2}]
        dict set pins $net [list metal3 {*}$box]
    }

    # Thermometer pins run bottom to top as T0, TB0, T1, TB1 and so on.
    set t_pins {}
    set tb_pins {}
    for {set index 0} {$index < $units} {incr index} {
        set row [expr {$index / $per_row + 1}]
        set column [expr {$index % $per_row}]
        set y [expr {$array_y + $row * $unit_height}]
        set t_y [expr {$y + [lindex $slots [expr {2 * $column}]]}]
        set tb_y [expr {$y + [lindex $slots [expr {2 * $column + 1}]]}]
        lappend t_pins T$index [list metal3 [on_grid [expr {$width - 1.0}]] [on_grid [expr {$t_y - 0.15}]] $width [on_grid [expr {$t_y + 0.15}]]]
        lappend tb_pins TB$index [list metal3 [on_grid [expr {$width - 1.0}]] [on_grid [expr {$tb_y - 0.15}]] $width [on_grid [expr {$tb_y + 0.15}]]]
    }
    foreach {net box} [concat $t_pins $tb_pins] {
        ::layout::pin $net {*}$box
        dict set pins $net $box
    }

    return [dict create outline [list 0.000 0.000 $width $height] pins $pins]
}

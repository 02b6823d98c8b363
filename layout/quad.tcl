# QUAD

proc ::layout::draw_quad {} {
    load quad

    set width 40.0
    set center 20.0
    set length 0.3
    set pitch 0.59        ;# finger pitch at that length
    set fet_w 6.19        ;# w 4 nf 10 as drawn by the generator
    set fet_h 4.88
    set dummy_w 1.47
    set dummy_gap 0.34
    set middle_gap 1.0
    set row_gap 1.15
    set clear 0.8
    set band 0.5

    # PLACEMENT
    set row_w [expr {2 * $dummy_w + 2 * $dummy_gap + 2 * $fet_w + $middle_gap}]
    set x_dummy_l [expr {$center - $row_w / 2.0}]
    set x_left [expr {$x_dummy_l + $dummy_w + $dummy_gap}]
    set x_right [expr {$x_left + $fet_w + $middle_gap}]
    set x_dummy_r [expr {$x_right + $fet_w + $dummy_gap}]
    set ring_x1 [expr {$x_dummy_l - $clear - $band}]
    set ring_x2 [expr {$x_dummy_l + $row_w + $clear + $band}]
    set ring_y1 1.5
    set y_low [expr {$ring_y1 + $band + $clear}]
    set y_high [expr {$y_low + $fet_h + $row_gap}]
    set ring_y2 [expr {$y_high + $fet_h + $clear + $band}]

    # XM1 and XM4 on one diagonal, XM2 and XM3 on the other
    foreach {instance x y} [list \
            xm1 $x_left $y_high xm3 $x_right $y_high \
            xm2 $x_left $y_low xm4 $x_right $y_low] {
        ::layout::device sky130_fd_pr__nfet_01v8 $instance [on_grid $x] [on_grid $y] \
            w 4 l $length nf 10 guard 0
    }
    set index 0
    foreach y [list $y_high $y_low] {
        foreach x [list $x_dummy_l $x_dummy_r] {
            ::layout::device sky130_fd_pr__nfet_01v8 xdummy$index [on_grid $x] [on_grid $y] \
                w 4 l $length nf 2 guard 0
            incr index
        }
    }

    # GUARD RING AND DUMMIES
    # Every terminal of a dummy goes to the ring under one metal1 plate.
    ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
    foreach y [list $y_high $y_low] {
        rect m1 [expr {$ring_x1 + 0.3}] [expr {$y + 0.05}] [expr {$x_dummy_l + $dummy_w - 0.03}] [expr {$y + 4.83}]
        rect m1 [expr {$x_dummy_r + 0.03}] [expr {$y + 0.05}] [expr {$ring_x2 - 0.3}] [expr {$y + 4.83}]
    }

    # SOURCE AND DRAIN BARS
    # Sources on the lower half of each finger, drains on the upper half.
    foreach y [list $y_high $y_low] {
        foreach x [list $x_left $x_right] {
            strips $x $y $pitch 11 0 0.60 2.20
            strips $x $y $pitch 11 1 2.68 4.28
            rect m2 [expr {$x + 0.03}] [expr {$y + 0.55}] [expr {$x + $fet_w - 0.03}] [expr {$y + 2.25}]
            rect m2 [expr {$x + 0.03}] [expr {$y + 2.63}] [expr {$x + $fet_w - 0.03}] [expr {$y + 4.33}]
        }
    }

    # GATES
    # Fingers are contacted at alternate ends, so each row gets a bar at both ends, joined in
    # the middle gap. The two inner bars carry LGP and LGN as a pair across the quad.
    set gate_x1 [expr {$x_left + 0.19}]
    set gate_x2 [expr {$x_right + $fet_w - 0.19}]
    foreach y [list $y_high $y_low] {
        rect m1 $gate_x1 [expr {$y - 0.22}] $gate_x2 [expr {$y + 0.28}]
        rect m1 $gate_x1 [expr {$y + 4.60}] $gate_x2 [expr {$y + 5.10}]
        rect m1 [expr {$center - 0.15}] [expr {$y - 0.22}] [expr {$center + 0.15}] [expr {$y + 5.10}]
    }
    set lgp_y1 [expr {$y_high - 0.30}]
    set lgp_y2 [expr {$y_high + 0.30}]
    set lgn_y1 [expr {$y_low + 4.58}]
    set lgn_y2 [expr {$y_low + 5.18}]
    via via1 [expr {$gate_x1 + 0.1}] [expr {$y_high - 0.10}] [expr {$gate_x2 - 0.1}] [expr {$y_high + 0.16}]
    via via1 [expr {$gate_x1 + 0.1}] [expr {$y_low + 4.72}] [expr {$gate_x2 - 0.1}] [expr {$y_low + 4.98}]
    set pin_w 1.2
    set lg_edge [expr {$ring_x1 - 0.5}]
    rect m2 0 $lgp_y1 [expr {$gate_x2 - 0.05}] $lgp_y2
    rect m2 0 $lgn_y1 [expr {$gate_x2 - 0.05}] $lgn_y2
    rect m2 0 $lgp_y1 $lg_edge [expr {$lgp_y1 + $pin_w}]
    rect m2 0 [expr {$lgn_y2 - $pin_w}] $lg_edge $lgn_y2

    # LANES
    # Three metal3 lanes run over each column. SP and SN drop to the bottom edge and the drains
    # rise to the IF bars above the ring, so source and IF metal meet only where a lane crosses
    # a bar of the other row. The source lanes stay over the sink's drain lanes.
    set source_offset 3.045
    set lane_outer_l [list [expr {$x_left + 0.2}] [expr {$x_left + 1.2}]]
    set lane_mid_l [list [expr {$center - $source_offset - 0.6}] [expr {$center - $source_offset + 0.6}]]
    set lane_inner_l [list [expr {$x_left + $fet_w - 1.2}] [expr {$x_left + $fet_w - 0.2}]]
    set lane_inner_r [list [expr {$x_right + 0.2}] [expr {$x_right + 1.2}]]
    set lane_mid_r [list [expr {$center + $source_offset - 0.6}] [expr {$center + $source_offset + 0.6}]]
    set lane_outer_r [list [expr {$x_right + $fet_w - 1.2}] [expr {$x_right + $fet_w - 0.2}]]

    set ifp_y1 [expr {$ring_y2 + 0.6}]
    set ifp_y2 [expr {$ifp_y1 + 1.0}]
    set ifn_y1 [expr {$ifp_y2 + 0.5}]
    set ifn_y2 [expr {$ifn_y1 + 1.0}]
    set height [on_grid [expr {$ifn_y2 + 1.5}]]

    # SOURCES
    foreach lane [list $lane_mid_l $lane_mid_r] {
        lassign $lane a b
        rect m3 $a 0 $b [expr {$y_high + 2.25}]
        foreach y [list $y_high $y_low] {
            via via2 [expr {$a + 0.05}] [expr {$y + 0.60}] [expr {$b - 0.05}] [expr {$y + 2.20}]
        }
    }

    # DRAINS AND IF BARS
    set if_x1 [expr {[lindex $lane_outer_l 0] - 0.1}]
    set if_x2 [expr {[lindex $lane_outer_r 1] + 0.1}]
    rect m2 $if_x1 $ifp_y1 $if_x2 $ifp_y2
    rect m2 $if_x1 $ifn_y1 $if_x2 $ifn_y2
    foreach {lane y bar_y1} [list \
            $lane_outer_l $y_low $ifn_y1 $lane_inner_l $y_high $ifp_y1 \
            $lane_inner_r $y_high $ifn_y1 $lane_outer_r $y_low $ifp_y1] {
        lassign $lane a b
        rect m3 $a [expr {$y + 2.63}] $b [expr {$bar_y1 + 1.0}]
        via via2 [expr {$a + 0.05}] [expr {$y + 2.68}] [expr {$b - 0.05}] [expr {$y + 4.28}]
        via via2 [expr {$a + 0.05}] [expr {$bar_y1 + 0.05}] [expr {$b - 0.05}] [expr {$bar_y1 + 0.95}]
    }
    set if_offset 3.105   ;# centre of the load's IFN segment, mirrored for IFP
    set ifn_pin [list [expr {$center - $if_offset - $pin_w / 2.0}] [expr {$center - $if_offset + $pin_w / 2.0}]]
    set ifp_pin [list [expr {$center + $if_offset - $pin_w / 2.0}] [expr {$center + $if_offset + $pin_w / 2.0}]]
    foreach pin [list $ifn_pin $ifp_pin] bar_y1 [list $ifn_y1 $ifp_y1] {
        lassign $pin a b
        rect m3 $a $bar_y1 $b $height
        via via2 [expr {$a + 0.05}] [expr {$bar_y1 + 0.05}] [expr {$b - 0.05}] [expr {$bar_y1 + 0.95}]
    }

    # VSS
    set vss_y1 [expr {($ring_y1 + $ring_y2) / 2.0 - 1.25}]
    rect m1 [expr {$ring_x2 - 0.3}] $vss_y1 $width [expr {$vss_y1 + 2.5}]

    # PINS
    set pins {}
    foreach {name layer x1 y1 x2 y2} [list \
            SP metal3 [lindex $lane_mid_l 0] 0 [lindex $lane_mid_l 1] 1.0 \
            SN metal3 [lindex $lane_mid_r 0] 0 [lindex $lane_mid_r 1] 1.0 \
            LGP metal2 0 $lgp_y1 1.0 [expr {$lgp_y1 + $pin_w}] \
            LGN metal2 0 [expr {$lgn_y2 - $pin_w}] 1.0 $lgn_y2 \
            IFP metal3 [lindex $ifp_pin 0] [expr {$height - 1.0}] [lindex $ifp_pin 1] $height \
            IFN metal3 [lindex $ifn_pin 0] [expr {$height - 1.0}] [lindex $ifn_pin 1] $height \
            VSS metal1 [expr {$width - 1.0}] $vss_y1 $width [expr {$vss_y1 + 2.5}]] {
        set rectangle [lmap value [list $x1 $y1 $x2 $y2] {on_grid $value}]
        ::layout::pin $name $layer {*}$rectangle
        dict set pins $name [list $layer {*}$rectangle]
    }

    return [dict create outline [list 0 0 $width $height] pins $pins]
}

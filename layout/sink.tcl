# SINK

# Each sink is built of fingers of the bias reference's 2/0.5 nfet, so the mirror ratio does not
# depend on finger width. The two sinks stack in rows and their drain lanes run the full height.
proc ::layout::draw_sink {} {
    load sink

    set width 40.0
    set center 20.0
    set fingers 25
    set pitch 0.79
    set fet_w [expr {20.04 - (25 - $fingers) * $pitch}] ;# w 2 l 0.5 as drawn by the generator
    set fet_h 2.88
    set row_gap 1.0
    set side_clear 1.1
    set clear 0.8
    set band 0.5

    # PLACEMENT
    set x [expr {$center - $fet_w / 2.0}]
    set ring_x1 [expr {$x - $side_clear - $band}]
    set ring_x2 [expr {$x + $fet_w + $side_clear + $band}]
    set ring_y1 0.6
    set y_n [expr {$ring_y1 + $band + $clear}]
    set y_p [expr {$y_n + $fet_h + $row_gap}]
    set ring_y2 [expr {$y_p + $fet_h + $clear + $band}]
    set height [on_grid [expr {$ring_y2 + 1.0}]]

    foreach instance {xmsn xmsp} y [list $y_n $y_p] {
        ::layout::device sky130_fd_pr__nfet_01v8 $instance [on_grid $x] [on_grid $y] \
            w 2 l 0.5 nf $fingers guard 0
    }

    ring $ring_x1 $ring_y1 $ring_x2 $ring_y2

    # GATES
    # Every finger is contacted at both ends, and metal1 ladders at the sides join the four bars.
    set gate_x1 [expr {$x - 0.7}]
    set gate_x2 [expr {$x + $fet_w + 0.7}]
    foreach y [list $y_n $y_p] {
        rect m1 $gate_x1 [expr {$y - 0.12}] $gate_x2 [expr {$y + 0.28}]
        rect m1 $gate_x1 [expr {$y + $fet_h - 0.28}] $gate_x2 [expr {$y + $fet_h + 0.12}]
    }
    foreach ladder [list $gate_x1 [expr {$gate_x2 - 0.4}]] {
        rect m1 $ladder [expr {$y_n - 0.12}] [expr {$ladder + 0.4}] [expr {$y_p + $fet_h + 0.12}]
    }
    set nbs_y1 [expr {$y_n + $fet_h + 0.2}]
    set nbs_y2 [expr {$y_p - 0.2}]
    via via1 [expr {$gate_x1 + 0.07}] [expr {$nbs_y1 + 0.05}] [expr {$gate_x1 + 0.33}] [expr {$nbs_y2 - 0.05}]
    rect m2 0 $nbs_y1 [expr {$gate_x1 + 0.4}] $nbs_y2

    # SOURCES TO THE RING
    foreach y [list $y_n $y_p] {
        strips $x $y $pitch [expr {$fingers + 1}] 0 0.50 1.30
        rect m2 [expr {$ring_x1 + 0.07}] [expr {$y + 0.45}] [expr {$ring_x2 - 0.07}] [expr {$y + 1.35}]
        foreach ring_x [list [expr {$ring_x1 + 0.12}] [expr {$ring_x2 - 0.38}]] {
            via via1 $ring_x [expr {$y + 0.50}] [expr {$ring_x + 0.26}] [expr {$y + 1.30}]
        }
    }

    # DRAINS
    set pin_w 1.2
    set lane_offset 3.045 ;# under the quad's source lanes
    set sp_lane [list [expr {$center - $lane_offset - $pin_w / 2.0}] [expr {$center - $lane_offset + $pin_w / 2.0}]]
    set sn_lane [list [expr {$center + $lane_offset - $pin_w / 2.0}] [expr {$center + $lane_offset + $pin_w / 2.0}]]
    foreach y [list $y_p $y_n] lane [list $sp_lane $sn_lane] {
        lassign $lane a b
        strips $x $y $pitch [expr {$fingers + 1}] 1 1.55 2.40
        rect m2 [expr {min($x + 0.03, $a)}] [expr {$y + 1.50}] [expr {max($x + $fet_w - 0.03, $b)}] [expr {$y + 2.45}]
        rect m3 $a 0 $b $height
        via via2 [expr {$a + 0.05}] [expr {$y + 1.55}] [expr {$b - 0.05}] [expr {$y + 2.40}]
    }

    # PINS
    set pins {}
    foreach {name layer x1 y1 x2 y2} [list \
            SP metal3 [lindex $sp_lane 0] [expr {$height - 1.0}] [lindex $sp_lane 1] $height \
            SN metal3 [lindex $sn_lane 0] [expr {$height - 1.0}] [lindex $sn_lane 1] $height \
            NBS metal2 0 $nbs_y1 1.0 $nbs_y2 \
            VSS metal1 [expr {$center - 1.5}] 0 [expr {$center + 1.5}] [expr {$ring_y1 + 0.3}]] {
        set rectangle [lmap value [list $x1 $y1 $x2 $y2] {on_grid $value}]
        ::layout::pin $name $layer {*}$rectangle
        dict set pins $name [list $layer {*}$rectangle]
    }

    return [dict create outline [list 0 0 $width $height] pins $pins]
}

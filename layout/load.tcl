# LOAD

proc ::layout::draw_load {} {
    load load

    set width 40.0
    set center 20.0
    set pitch 6.21        ;# 5.73 um bodies 0.48 um apart, as the generator tiles nx
    set row_w 36.78
    set row_h 11.76
    set clear 0.52
    set band 0.5

    # PLACEMENT
    # One row, dummy A B B A dummy. Both A segments carry the IFP side, both B the IFN side.
    set x [expr {$center - $row_w / 2.0}]
    set ring_x1 [expr {$x - $clear - $band}]
    set ring_x2 [expr {$x + $row_w + $clear + $band}]
    set ring_y1 3.0
    set y [expr {$ring_y1 + $band + $clear}]
    set ring_y2 [expr {$y + $row_h + $clear + $band}]
    set vdd_y1 [expr {$ring_y2 + 0.2}]
    set height [on_grid [expr {$vdd_y1 + 1.5}]]

    ::layout::device sky130_fd_pr__res_high_po_5p73 xr [on_grid $x] [on_grid $y] l 7.6 nx 6 guard 0
    ring $ring_x1 $ring_y1 $ring_x2 $ring_y2

    set bodies {}
    for {set index 0} {$index < 6} {incr index} {
        lappend bodies [expr {$x + 2.865 + $index * $pitch}]
    }
    lassign $bodies dummy_l rpa rnb rna rpb dummy_r
    set bottom1 [expr {$y + 0.06}]
    set bottom2 [expr {$y + 2.105}]
    set top1 [expr {$y + 9.655}]
    set top2 [expr {$y + 11.70}]

    # DUMMIES
    rect m1 [expr {$ring_x1 + 0.3}] $bottom1 [expr {$dummy_l - 2.0}] $bottom2
    rect m1 [expr {$ring_x1 + 0.3}] $top1 [expr {$dummy_l - 2.0}] $top2
    rect m1 [expr {$dummy_r + 2.0}] $bottom1 [expr {$ring_x2 - 0.3}] $bottom2
    rect m1 [expr {$dummy_r + 2.0}] $top1 [expr {$ring_x2 - 0.3}] $top2

    # MIDPOINTS
    # The IFPM bar crosses the IFNM pads, so it is kept narrow.
    rect m1 [expr {$rnb + 2.5}] [expr {$top1 + 0.25}] [expr {$rna - 2.5}] [expr {$top2 - 0.25}]
    foreach body [list $rpa $rpb] {
        via via1 [expr {$body - 2.0}] [expr {$top1 + 0.8}] [expr {$body + 2.0}] [expr {$top2 - 0.8}]
    }
    rect m2 [expr {$rpa - 2.05}] [expr {$top1 + 0.75}] [expr {$rpb + 2.05}] [expr {$top2 - 0.75}]

    # VDD
    # Straps over the two VDD-end segments, one on each side, so both sides see the same coupling.
    foreach body [list $rpa $rna] {
        stack [expr {$body - 0.9}] [expr {$bottom1 + 0.35}] [expr {$body + 0.9}] [expr {$bottom2 - 0.35}]
        rect m3 [expr {$body - 1.0}] [expr {$bottom1 + 0.3}] [expr {$body + 1.0}] $height
    }
    rect m3 [expr {$rpa - 1.0}] $vdd_y1 [expr {$rna + 1.0}] $height

    # IF OUTPUTS
    # IFP comes over to sit as far right of the centre as IFN sits left of it.
    set pin_w 1.2
    set channel_y1 0.8
    set channel_y2 1.95
    set ifn_x [expr {$center - 3.105}]
    set ifp_x [expr {$center + 3.105}]
    foreach body [list $rnb $rpb] {
        via via1 [expr {$body - 0.55}] [expr {$bottom1 + 0.35}] [expr {$body + 0.55}] [expr {$bottom2 - 0.35}]
        rect m2 [expr {$body - $pin_w / 2.0}] $channel_y1 [expr {$body + $pin_w / 2.0}] [expr {$bottom2 - 0.3}]
    }
    rect m2 [expr {$ifp_x - $pin_w / 2.0}] $channel_y1 [expr {$rpb + $pin_w / 2.0}] $channel_y2
    foreach pin_x [list $ifn_x $ifp_x] {
        via via2 [expr {$pin_x - 0.55}] [expr {$channel_y1 + 0.05}] [expr {$pin_x + 0.55}] [expr {$channel_y2 - 0.05}]
        rect m3 [expr {$pin_x - $pin_w / 2.0}] 0 [expr {$pin_x + $pin_w / 2.0}] $channel_y2
    }

    # VSS
    set vss_y1 [expr {($ring_y1 + $ring_y2) / 2.0 - 1.25}]
    rect m1 [expr {$ring_x2 - 0.3}] $vss_y1 $width [expr {$vss_y1 + 2.5}]

    # PINS
    set pins {}
    foreach {name layer x1 y1 x2 y2} [list \
            VDD metal3 [expr {$rpa - 1.0}] $vdd_y1 [expr {$rna + 1.0}] $height \
            IFP metal3 [expr {$ifp_x - $pin_w / 2.0}] 0 [expr {$ifp_x + $pin_w / 2.0}] 1.0 \
            IFN metal3 [expr {$ifn_x - $pin_w / 2.0}] 0 [expr {$ifn_x + $pin_w / 2.0}] 1.0 \
            VSS metal1 [expr {$width - 1.0}] $vss_y1 $width [expr {$vss_y1 + 2.5}]] {
        set rectangle [lmap value [list $x1 $y1 $x2 $y2] {on_grid $value}]
        ::layout::pin $name $layer {*}$rectangle
        dict set pins $name [list $layer {*}$rectangle]
    }

    return [dict create outline [list 0 0 $width $height] pins $pins]
}

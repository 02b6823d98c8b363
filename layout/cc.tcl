namespace eval ::layout {
    variable cc_width 154.0
    variable cc_height 21.5
}

# MIRRORING

proc ::layout::cc_box {mirror x1 y1 x2 y2} {
    variable cc_width
    if {$mirror} {
        lassign [list [expr {$cc_width - $x2}] [expr {$cc_width - $x1}]] x1 x2
    }
    return [lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
}

proc ::layout::cc_rect {mirror layer x1 y1 x2 y2} {
    rect $layer {*}[cc_box $mirror $x1 $y1 $x2 $y2]
}

# ONE SIDE
# Top plates (the gm output) meet on met4 below the units, bottom plates (the quad side) form one met3 plate.
proc ::layout::cc_side {mirror cap net_x net_s} {
    variable cc_height
    set centre_x 38.52
    set centre_y 11.2

    lassign [device sky130_fd_pr__cap_mim_m3_1 $cap 0 0 w 16 l 16 nx 4] x1 y1 x2 y2
    set half_width [expr {($x2 - $x1) / 2.0}]
    set area [cc_box $mirror [expr {$centre_x - $half_width}] [expr {$centre_y - ($y2 - $y1) / 2.0}] \
        [expr {$centre_x + $half_width}] $centre_y]
    select cell $cap
    if {$mirror} {
        sideways
    }
    move to [lindex $area 0]um [lindex $area 1]um
    select clear

    # TOP PLATES
    cc_rect $mirror metal4 1.5 0.3 75.5 1.8
    for {set unit 0} {$unit < 4} {incr unit} {
        set x [expr {9.2 + 19.06 * $unit}]
        cc_rect $mirror metal4 [expr {$x - 5}] 1.6 [expr {$x + 5}] 3.6
    }
    cc_rect $mirror via3 5.2 0.6 5.8 1.2

    # BOTTOM PLATES
    # The four bottom plates are painted into one, so no strap is needed. Each strap or gap edge on
    # SP adds to the switches' common-source capacitance, which raises their offset.
    rect metal3 {*}$area
    set plate_top [lindex $area 3]
    set strap [cc_box $mirror 1.0 [expr {$plate_top - 0.5}] 76.04 $plate_top]
    pin $net_s metal3 {*}$strap
    set pin_x [cc_box $mirror 4.75 0 6.25 1.8]
    pin $net_x metal3 {*}$pin_x

    return [list $net_x [list metal3 {*}$pin_x] $net_s [list metal3 {*}$strap]]
}

# BLOCK
proc ::layout::draw_cc {} {
    variable cc_width
    variable cc_height
    load cc
    set pins [cc_side 0 xccp XP SP]
    lappend pins {*}[cc_side 1 xccn XN SN]
    return [dict create outline [list 0 0 $cc_width $cc_height] pins $pins]
}

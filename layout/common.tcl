# Drawing procedures shared by the core's block scripts. Coordinates are in microns.

namespace eval ::layout {
    variable kit sky130
}

proc ::layout::box_at {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc ::layout::rect {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

# A port label on metal, drawn with its own paint so that it never lands on empty space.
proc ::layout::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# An inner net named for probes, on paint that the net already has.
proc ::layout::tag {name layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    label $name c $layer
}

# Bounding box of an instance in the edit cell, as {x1 y1 x2 y2}.
proc ::layout::bbox {instance} {
    select clear
    select cell $instance
    set values [box values]
    select clear
    return $values
}

# A device from the kit's generator, moved so that its bounding box starts at (x, y).
# Returns the bounding box.
proc ::layout::device {kind instance x y args} {
    variable kit
    box_at 0 0 0 0
    magic::gencell ${kit}::$kind $instance {*}$args
    select clear
    select cell $instance
    move to ${x}um ${y}um
    select clear
    return [bbox $instance]
}

# A cell drawn by another block script, placed with its origin at (x, y).
proc ::layout::place {cell instance x y {orientation ""}} {
    box_at $x $y $x $y
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
    identify $instance
    select clear
    return [bbox $instance]
}

# Every script starts Magic in the same state.
proc ::layout::start {} {
    units microns
    drc off
}

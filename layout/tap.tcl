namespace eval logrex::tap {
    # Contacts of a tap run in pieces of 1 um at most 5 um apart. Unbroken
    # rows of cuts gave signoff's extraction thousands of resistors on the
    # supply nets, which slowed every simulation of the front end.
    variable piece 1.0
    variable pitch 5.0
}

proc logrex::tap::dashes {shape} {
    variable piece
    variable pitch
    return [logrex::paint::dashes $shape [logrex::paint::units $piece] [logrex::paint::units $pitch]]
}

# TAP RING
# A contacted tap ring around the opening 0 0 inner_x inner_y, with its
# diffusion width; returns the shapes and the metal1 box of the port.
proc logrex::tap::ring {tap tap_contact inner_x inner_y width} {
    set contact [logrex::rules::units licon.1]
    set li_over [logrex::rules::units li.5]
    set m1_over [logrex::rules::units m1.5]
    set inset [expr {($width - $contact) / 2}]
    set shapes {}
    lappend shapes {*}[logrex::paint::ring $tap 0 0 $inner_x $inner_y 0 $width]
    foreach layer [list $tap_contact mcon] {
        foreach side [logrex::paint::ring $layer 0 0 $inner_x $inner_y $inset $contact] {
            lappend shapes {*}[dashes $side]
        }
    }
    lappend shapes {*}[logrex::paint::ring locali 0 0 $inner_x $inner_y [expr {$inset - $li_over}] [expr {$contact + 2 * $li_over}]]
    set metal [logrex::paint::ring metal1 0 0 $inner_x $inner_y [expr {$inset - $m1_over}] [expr {$contact + 2 * $m1_over}]]
    lappend shapes {*}$metal
    return [dict create shapes $shapes port [lindex $metal 0]]
}

# A ring around everything in shapes, clear of it by clearance; returns
# the ring's shapes, the metal1 box of its port and its opening
proc logrex::tap::around {tap tap_contact shapes clearance width} {
    lassign [logrex::paint::bbox $shapes] x1 y1 x2 y2
    set x1 [expr {$x1 - $clearance}]
    set y1 [expr {$y1 - $clearance}]
    set x2 [expr {$x2 + $clearance}]
    set y2 [expr {$y2 + $clearance}]
    set ring [ring $tap $tap_contact [expr {$x2 - $x1}] [expr {$y2 - $y1}] $width]
    return [dict create shapes [logrex::paint::transform [dict get $ring shapes] none $x1 $y1] \
        port [lindex [logrex::paint::transform [list [dict get $ring port]] none $x1 $y1] 0] \
        inner [list $x1 $y1 $x2 $y2]]
}

# Paint, label and save a ring cell; returns its dict
proc logrex::tap::cell {name folder shapes port box layer width inner_x inner_y} {
    logrex::paint::open_cell $name
    logrex::paint::emit $shapes
    logrex::paint::ports [list [list $port {*}$box]]
    logrex::paint::save_cell $name $folder
    return [dict create name $name area_um2 [logrex::paint::area $shapes] \
        ports [dict create $port [dict create layer [lindex $box 0] box [logrex::paint::box_um $box]]] \
        dummies {} taps {} \
        ring [dict create layer $layer width [logrex::paint::um $width] \
            inner [list 0.0 0.0 [logrex::paint::um $inner_x] [logrex::paint::um $inner_y]]]]
}

namespace eval logrex::resistor {
    # Segment widths at which the kit has a model of its own
    variable widths {0.35 0.69 1.41 2.85 5.73}
    variable layers [dict create high_po xhrpoly xhigh_po uhrpoly]
}

# SEGMENT
# A segment runs upwards from an xpc head through its body to a second head.
# Magic cuts each head's contact slots li.5 inside it, and the model's l runs
# from slot to slot, so the body is drawn 2 li.5 shorter than l.

proc logrex::resistor::head {} {
    expr {[logrex::rules::units licon.1c] + 2 * [logrex::rules::units li.5]}
}

proc logrex::resistor::height {body} {
    expr {2 * [head] + $body}
}

# Shapes of a segment with its lower left corner at x y, and the metal1
# pads over its mcon at the bottom and top
proc logrex::resistor::segment {layer w body x y} {
    set head [head]
    set border [logrex::rules::units li.5]
    set m1_over [logrex::rules::units m1.5]
    set x2 [expr {$x + $w}]
    set top [expr {$y + [height $body]}]
    set shapes [list \
        [logrex::paint::rect xpc $x $y $x2 [expr {$y + $head}]] \
        [logrex::paint::rect $layer $x [expr {$y + $head}] $x2 [expr {$top - $head}]] \
        [logrex::paint::rect xpc $x [expr {$top - $head}] $x2 $top]]
    set pads {}
    foreach y1 [list $y [expr {$top - $head}]] {
        set cut [list [expr {$x + $border}] [expr {$y1 + $border}] [expr {$x2 - $border}] [expr {$y1 + $head - $border}]]
        set pad [logrex::paint::grow [logrex::paint::rect metal1 {*}$cut] $m1_over]
        lappend shapes [logrex::paint::rect mcon {*}$cut] $pad
        lappend pads $pad
    }
    return [dict create shapes $shapes pads $pads body [lindex $shapes 1]]
}

# SERPENTINE
# Groups of parallel segments run left to right in even rows and back in odd
# ones. The first group of a row is entered at the bottom, and each group
# leaves at the end where the next one is entered, so a row of an odd number
# of groups leaves at the top, right below the next row's first group.

# Columns of each group of row r, first and last
proc logrex::resistor::groups {r fingers parallel} {
    set result {}
    for {set j 0} {$j < $fingers / $parallel} {incr j} {
        set first [expr {$r % 2 ? $fingers - ($j + 1) * $parallel : $j * $parallel}]
        lappend result [list $first [expr {$first + $parallel - 1}]]
    }
    return $result
}

# Groups joined at each end of a row, as lists of group indices
proc logrex::resistor::clusters {count} {
    set bottom [list 0]
    for {set j 1} {$j < $count} {incr j 2} {
        lappend bottom [expr {$j + 1 < $count ? [list $j [expr {$j + 1}]] : $j}]
    }
    set top {}
    for {set j 0} {$j < $count} {incr j 2} {
        lappend top [expr {$j + 1 < $count ? [list $j [expr {$j + 1}]] : $j}]
    }
    return [dict create bottom $bottom top $top]
}

# ARRAY

proc logrex::resistor::check {cell o} {
    variable widths
    variable layers
    set w [logrex::paint::size $cell w [dict get $o w] [lindex $widths 0]]
    set models {}
    foreach width $widths {
        lappend models [logrex::paint::units $width]
    }
    if {$w ni $models} {
        error "logrex: $cell: w [dict get $o w] um has no model, expected one of [join $widths {, }]"
    }
    set border [logrex::rules::value li.5]
    set least [expr {2 * $border + [lindex $widths 0]}]
    set l [logrex::paint::size $cell l [dict get $o l] $least "a body as long as the narrowest segment is wide"]
    set fingers [logrex::paint::count $cell fingers [dict get $o fingers]]
    set multiplier [logrex::paint::count $cell multiplier [dict get $o multiplier]]
    set series [logrex::paint::count $cell series [dict get $o series]]
    set parallel [logrex::paint::count $cell parallel [dict get $o parallel]]
    set dummies [logrex::paint::choice $cell dummies [dict get $o dummies] {0 1}]
    set model [logrex::paint::choice $cell model [dict get $o model] [dict keys $layers]]
    if {$series * $parallel != $fingers * $multiplier} {
        error "logrex: $cell: series $series times parallel $parallel is [expr {$series * $parallel}] segments, but fingers $fingers times multiplier $multiplier is [expr {$fingers * $multiplier}]"
    }
    if {$fingers % $parallel} {
        error "logrex: $cell: fingers $fingers is no multiple of parallel $parallel"
    }
    if {$multiplier > 1 && ($fingers / $parallel) % 2 == 0} {
        error "logrex: $cell: rows of [expr {$fingers / $parallel}] groups end at the bottom, so with multiplier above 1 a row needs an odd number of groups"
    }
    return [dict create w $w body [expr {$l - 2 * [logrex::paint::units $border]}] fingers $fingers \
        multiplier $multiplier parallel $parallel dummies $dummies layer [dict get $layers $model]]
}

# Metal1 over the pads of columns first to last at one end of row r
proc logrex::resistor::strap {pads r first last end} {
    set index [expr {$end eq "bottom" ? 0 : 1}]
    lassign [lindex [dict get $pads $r,$first] $index] layer x1 y1
    lassign [lindex [dict get $pads $r,$last] $index] layer a b x2 y2
    return [logrex::paint::rect metal1 $x1 $y1 $x2 $y2]
}

proc logrex::resistor::array {cell name arguments} {
    set o [logrex::paint::options $cell {
        w required l required fingers required multiplier 1 series required parallel 1
        dummies 1 model high_po kit sky130A folder build/mag
    } $arguments]
    logrex::paint::check_kit $cell [dict get $o kit]
    set c [check $cell $o]
    dict with c {}

    # Segments 0.35 um apart keep licon.2c between the slots of the
    # narrowest ones, whose slots lie li.5 inside their edges
    set space [expr {[logrex::rules::units licon.2c] - 2 * [logrex::rules::units li.5]}]
    set pitch [expr {$w + $space}]
    set row_pitch [expr {[height $body] + $space}]

    # SEGMENTS
    set shapes {}
    set pads [dict create]
    set dummy_bodies {}
    for {set r 0} {$r < $multiplier} {incr r} {
        for {set col [expr {-$dummies}]} {$col < $fingers + $dummies} {incr col} {
            set segment [segment $layer $w $body [expr {($col + $dummies) * $pitch}] [expr {$r * $row_pitch}]]
            lappend shapes {*}[dict get $segment shapes]
            dict set pads $r,$col [dict get $segment pads]
            if {$col < 0 || $col >= $fingers} {
                lappend dummy_bodies [dict get $segment body]
            }
        }
    }

    # STRAPS AND ROW LINKS
    set count [expr {$fingers / $parallel}]
    set ends [clusters $count]
    set last_row [expr {$multiplier - 1}]
    set exit [expr {$count % 2 ? "top" : "bottom"}]
    for {set r 0} {$r < $multiplier} {incr r} {
        set columns [groups $r $fingers $parallel]
        foreach end {bottom top} {
            foreach cluster [dict get $ends $end] {
                set spans {}
                foreach j $cluster {
                    lappend spans {*}[lindex $columns $j]
                }
                set a [tcl::mathfunc::min {*}$spans]
                set b [tcl::mathfunc::max {*}$spans]
                set metal [strap $pads $r $a $b $end]
                lappend shapes $metal
                if {[llength $cluster] == 2} {
                    continue
                }
                if {$end eq "bottom" && $cluster == 0 && $r == 0} {
                    set port_p $metal
                } elseif {$end eq "top" && $r < $last_row} {
                    lassign [strap $pads [expr {$r + 1}] $a $b bottom] layer x1 y1 x2 y2
                    lappend shapes [logrex::paint::rect metal1 {*}[lrange $metal 1 2] $x2 $y2]
                } elseif {$r == $last_row && $end eq $exit && $cluster == $count - 1} {
                    set port_n $metal
                }
            }
        }
    }

    # RING
    set ring_width [expr {[logrex::rules::units licon.1] + 2 * [logrex::rules::units licon.7]}]
    set ring [logrex::tap::around psd psc $shapes [logrex::rules::units poly.9] $ring_width]
    set ring_shapes [dict get $ring shapes]
    set port_b [dict get $ring port]
    lassign [dict get $ring inner] x1 y1 x2 y2

    # dummies tied to the ring at both ends
    if {$dummies} {
        for {set r 0} {$r < $multiplier} {incr r} {
            foreach col [list -1 $fingers] {
                foreach pad [dict get $pads $r,$col] {
                    lassign $pad layer a b c d
                    if {$col < 0} {
                        lappend shapes [logrex::paint::rect metal1 [expr {$x1 - $ring_width}] $b $c $d]
                    } else {
                        lappend shapes [logrex::paint::rect metal1 $a $b [expr {$x2 + $ring_width}] $d]
                    }
                }
            }
        }
    }
    lappend shapes {*}$ring_shapes

    logrex::paint::open_cell $name
    logrex::paint::emit $shapes
    logrex::paint::ports [list [list P {*}$port_p] [list N {*}$port_n] [list B {*}$port_b]]
    logrex::paint::save_cell $name [dict get $o folder]
    set ring_dict [dict create layer psd width [logrex::paint::um $ring_width] \
        inner [list [logrex::paint::um $x1] [logrex::paint::um $y1] [logrex::paint::um $x2] [logrex::paint::um $y2]]]
    return [logrex::match::describe $name $shapes [list P $port_p N $port_n B $port_b] $dummy_bodies {} $ring_dict]
}

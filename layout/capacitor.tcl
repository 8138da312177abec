namespace eval logrex::capacitor {
    # TOP's lead runs down the 0.84 um gap left of the first column, clear
    # of the capm on both sides
    variable lead 0.5

    # TOP's lead reaches this far below the bottom plate, for a via3 of the user's
    variable tail 1.0
}

# Magic draws via3 and mimcc as the cut with its metal3 enclosure, so each
# rule on a cut is taken less via3.4 here
proc logrex::capacitor::drawn {rule} {
    expr {[logrex::rules::units $rule] - [logrex::rules::units via3.4]}
}

proc logrex::capacitor::via {} {
    expr {[logrex::rules::units via3.1] + 2 * [logrex::rules::units via3.4]}
}

# UNITS

# An active unit: capm, mimcc over all of it but its border, metal4 over that
proc logrex::capacitor::unit {x1 y1 x2 y2} {
    set inside [drawn capm.4]
    set m4_over [drawn m4.3]
    set contact [list [expr {$x1 + $inside}] [expr {$y1 + $inside}] [expr {$x2 - $inside}] [expr {$y2 - $inside}]]
    set metal [logrex::paint::grow [logrex::paint::rect metal4 {*}$contact] $m4_over]
    return [dict create shapes [list [logrex::paint::rect mimcap $x1 $y1 $x2 $y2] \
        [logrex::paint::rect mimcc {*}$contact] $metal] metal $metal]
}

# A dummy unit whose plate is tied to the bottom plate: one mimcc at the
# middle of its outer side, and metal4 from there to a via3 just outside
proc logrex::capacitor::dummy {x1 y1 x2 y2 side} {
    set inside [drawn capm.4]
    set apart [drawn capm.5]
    set via [via]
    set m4_over [drawn m4.3]
    set xm [expr {($x1 + $x2 - $via) / 2}]
    set ym [expr {($y1 + $y2 - $via) / 2}]
    switch -- $side {
        bottom {
            set contact [list $xm [expr {$y1 + $inside}]]
            set outside [list $xm [expr {$y1 - $apart - $via}]]
        }
        top {
            set contact [list $xm [expr {$y2 - $inside - $via}]]
            set outside [list $xm [expr {$y2 + $apart}]]
        }
        left {
            set contact [list [expr {$x1 + $inside}] $ym]
            set outside [list [expr {$x1 - $apart - $via}] $ym]
        }
        right {
            set contact [list [expr {$x2 - $inside - $via}] $ym]
            set outside [list [expr {$x2 + $apart}] $ym]
        }
    }
    lassign $contact cx cy
    lassign $outside vx vy
    set cut [logrex::paint::rect mimcc $cx $cy [expr {$cx + $via}] [expr {$cy + $via}]]
    set tie [logrex::paint::rect via3 $vx $vy [expr {$vx + $via}] [expr {$vy + $via}]]
    set metal [logrex::paint::grow [logrex::paint::rect metal4 {*}[logrex::paint::bbox [list $cut $tie]]] $m4_over]
    return [list [logrex::paint::rect mimcap $x1 $y1 $x2 $y2] $cut $tie $metal]
}

# ARRAY

proc logrex::capacitor::array {cell name arguments} {
    variable lead
    variable tail
    set o [logrex::paint::options $cell {
        w required l required fingers 1 multiplier 1 dummies 1 kit sky130A folder build/mag
    } $arguments]
    logrex::paint::check_kit $cell [dict get $o kit]
    set least [logrex::rules::value capm.1]
    set w [logrex::paint::size $cell w [dict get $o w] $least capm.1]
    set l [logrex::paint::size $cell l [dict get $o l] $least capm.1]
    set fingers [logrex::paint::count $cell fingers [dict get $o fingers]]
    set multiplier [logrex::paint::count $cell multiplier [dict get $o multiplier]]
    set dummies [logrex::paint::choice $cell dummies [dict get $o dummies] {0 1}]

    set space [logrex::rules::units capm.2a]
    set pitch_x [expr {$w + $space}]
    set pitch_y [expr {$l + $space}]

    # UNITS
    set shapes {}
    set metal [dict create]
    set dummy_plates {}
    for {set j [expr {-$dummies}]} {$j < $multiplier + $dummies} {incr j} {
        for {set i [expr {-$dummies}]} {$i < $fingers + $dummies} {incr i} {
            set x1 [expr {($i + $dummies) * $pitch_x}]
            set y1 [expr {($j + $dummies) * $pitch_y}]
            set x2 [expr {$x1 + $w}]
            set y2 [expr {$y1 + $l}]
            if {$i >= 0 && $i < $fingers && $j >= 0 && $j < $multiplier} {
                set active [unit $x1 $y1 $x2 $y2]
                lappend shapes {*}[dict get $active shapes]
                dict set metal $i,$j [dict get $active metal]
                continue
            }
            set side [expr {$j < 0 ? "bottom" : $j == $multiplier ? "top" : $i < 0 ? "left" : "right"}]
            lappend shapes {*}[dummy $x1 $y1 $x2 $y2 $side]
            lappend dummy_plates [logrex::paint::rect mimcap $x1 $y1 $x2 $y2]
        }
    }

    # TOP PLATE
    # One metal4 plate over all active units. Bridges between the units'
    # metal4 would leave pieces of the met4.5a halo under 0.4 um apart.
    set plate [logrex::paint::rect metal4 {*}[logrex::paint::bbox [dict values $metal]]]
    lappend shapes $plate

    # BOTTOM PLATE
    # With a dummy ring it reaches past the dummies' via3, else by capm.3
    set margin [expr {$dummies ? [drawn capm.5] + [via] : [logrex::rules::units capm.3]}]
    set plates [lsearch -all -inline -index 0 $shapes mimcap]
    set sheet [logrex::paint::grow [logrex::paint::rect metal3 {*}[logrex::paint::bbox $plates]] $margin]
    lassign $sheet layer sx1 sy1 sx2 sy2
    set port_bot [logrex::paint::rect metal3 $sx1 $sy1 $sx2 [expr {$sy1 + $margin}]]
    set shapes [linsert $shapes 0 $sheet]

    # TOP'S LEAD
    # It leaves the plate's lower left corner, so that no notch narrower
    # than met4.2 opens between the lead and the plate
    set lead_width [logrex::paint::units $lead]
    lassign $plate layer x1 y1 x2 y2
    set lx1 [expr {$dummies * $pitch_x - $space / 2 - $lead_width / 2}]
    set lx2 [expr {$lx1 + $lead_width}]
    set bottom [expr {$sy1 - [logrex::paint::units $tail]}]
    lappend shapes [logrex::paint::rect metal4 $lx1 $y1 $x1 [expr {$y1 + $lead_width}]]
    lappend shapes [logrex::paint::rect metal4 $lx1 $bottom $lx2 [expr {$y1 + $lead_width}]]
    set port_top [logrex::paint::rect metal4 $lx1 $bottom $lx2 $sy1]

    logrex::paint::open_cell $name
    logrex::paint::emit $shapes
    logrex::paint::ports [list [list TOP {*}$port_top] [list BOT {*}$port_bot]]
    logrex::paint::save_cell $name [dict get $o folder]
    return [logrex::match::describe $name $shapes [list TOP $port_top BOT $port_bot] $dummy_plates {} {}]
}

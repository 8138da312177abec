namespace eval logrex::mos {}

# VIA1
# Magic draws via1 as the cut with its via.4a enclosure on both metals.

proc logrex::mos::via_size {} {
    return [expr {[logrex::rules::units via.1a] + 2 * [logrex::rules::units via.4a]}]
}

proc logrex::mos::via_over {} {
    return [expr {[logrex::rules::units via.5a] - [logrex::rules::units via.4a]}]
}

# How far a via reaches past each side of metal1 one contact wide
proc logrex::mos::via_bulge {} {
    set metal [expr {[logrex::rules::units licon.1] + 2 * [logrex::rules::units m1.4]}]
    return [expr {max(0, ([via_size] - $metal + 1) / 2)}]
}

# SHARED ROW PARTS

# Gate of an end dummy, drawn down to its own poly contact below the row
proc logrex::mos::dummy_gate {x1 l w contact_y1 contact_y2} {
    set contact [logrex::rules::units licon.1]
    set poly_around [logrex::rules::units licon.8]
    set poly_over [logrex::rules::units licon.8a]
    set endcap [logrex::rules::units poly.8]
    set x2 [expr {$x1 + $l}]
    set center [expr {($x1 + $x2) / 2}]
    set cx1 [expr {min($x1, $center - $contact / 2)}]
    set cx2 [expr {max($x2, $cx1 + $contact)}]
    return [list \
        [logrex::paint::rect poly $x1 [expr {$contact_y1 - $poly_over}] $x2 [expr {$w + $endcap}]] \
        [logrex::paint::rect poly [expr {$cx1 - $poly_around}] [expr {$contact_y1 - $poly_over}] \
            [expr {$cx2 + $poly_around}] [expr {$contact_y2 + $poly_over}]] \
        [logrex::paint::rect pc $cx1 $contact_y1 $cx2 $contact_y2]]
}

# Local interconnect joining each end column to the column inside it
proc logrex::mos::dummy_ties {gates pitch contact_y1 contact_y2} {
    set diff_end [logrex::rules::units licon.5a]
    set contact [logrex::rules::units licon.1]
    set shapes {}
    foreach {outer inner} [list 0 1 $gates [expr {$gates - 1}]] {
        set a [expr {$diff_end + min($outer, $inner) * $pitch}]
        set b [expr {$diff_end + max($outer, $inner) * $pitch + $contact}]
        lappend shapes [logrex::paint::rect locali $a $contact_y1 $b $contact_y2]
    }
    return $shapes
}

# Contacted body tap strip from x1 to x2 whose metal1 ends at top
proc logrex::mos::tap_strip {polarity x1 x2 top} {
    set contact [logrex::rules::units licon.1]
    set tap_over [logrex::rules::units licon.7]
    set li_over [logrex::rules::units li.5]
    set m1_around [logrex::rules::units m1.4]
    set m1_over [logrex::rules::units m1.5]
    if {$polarity eq "n"} {
        lassign {psd psc} tap tap_contact
    } else {
        lassign {nsd nsc} tap tap_contact
    }
    set contact_y2 [expr {$top - $m1_around}]
    set contact_y1 [expr {$contact_y2 - $contact}]
    set box [logrex::paint::rect $tap $x1 [expr {$contact_y1 - $tap_over}] $x2 [expr {$contact_y2 + $tap_over}]]
    set cx1 [expr {$x1 + $tap_over}]
    set cx2 [expr {$x2 - $tap_over}]
    set metal [logrex::paint::rect metal1 [expr {$cx1 - $m1_over}] [expr {$contact_y1 - $m1_around}] \
        [expr {$cx2 + $m1_over}] $top]
    set shapes [list $box \
        {*}[logrex::tap::dashes [logrex::paint::rect $tap_contact $cx1 $contact_y1 $cx2 $contact_y2]] \
        [logrex::paint::rect locali [expr {$cx1 - $li_over}] $contact_y1 [expr {$cx2 + $li_over}] $contact_y2] \
        {*}[logrex::tap::dashes [logrex::paint::rect mcon $cx1 $contact_y1 $cx2 $contact_y2]] \
        $metal]
    return [dict create shapes $shapes box $box metal $metal]
}

# Metal2 straps joining the ports of stacked rows: the left port's strap
# runs over its pads, and every other port reaches its own strap from x on
# through a metal1 stub in each row
proc logrex::mos::straps {ports names left x pitch rows} {
    set via [via_size]
    set via_over [via_over]
    set m2_space [logrex::rules::units m2.2]
    set last [expr {($rows - 1) * $pitch}]
    set shapes {}
    foreach port $names {
        lassign [dict get $ports $port] layer x1 y1 x2 y2
        set vy1 [expr {($y1 + $y2) / 2 - $via / 2}]
        set vy2 [expr {$vy1 + $via}]
        if {$port eq $left} {
            set sx1 [expr {($x1 + $x2) / 2 - $via / 2}]
        } else {
            set sx1 $x
            set x [expr {$x + $via + $m2_space}]
        }
        set sx2 [expr {$sx1 + $via}]
        lappend shapes [logrex::paint::rect metal2 $sx1 [expr {$vy1 - $via_over}] $sx2 [expr {$vy2 + $last + $via_over}]]
        for {set r 0} {$r < $rows} {incr r} {
            set dy [expr {$r * $pitch}]
            if {$port ne $left} {
                lappend shapes [logrex::paint::rect metal1 $x1 [expr {min($y1, $vy1) + $dy}] \
                    [expr {$sx2 + $via_over}] [expr {max($y2, $vy2) + $dy}]]
            }
            lappend shapes [logrex::paint::rect via1 $sx1 [expr {$vy1 + $dy}] $sx2 [expr {$vy2 + $dy}]]
        }
    }
    return $shapes
}

# Contact column j of a row: the diffusion contact, its local interconnect
# (down to the tie level at an end column) and, on a column of the devices,
# its mcon; returns the shapes and, for such a column, its metal1 edges
proc logrex::mos::column {diff_contact w pitch j dummies fingers tie_y1} {
    set contact [logrex::rules::units licon.1]
    set diff_end [logrex::rules::units licon.5a]
    set contact_end [logrex::rules::units licon.5c]
    set li_over [logrex::rules::units li.5]
    set m1_around [logrex::rules::units m1.4]
    set x1 [expr {$diff_end + $j * $pitch}]
    set x2 [expr {$x1 + $contact}]
    set y1 $contact_end
    set y2 [expr {$w - $contact_end}]
    set i [expr {$j - $dummies}]
    set li_y1 [expr {$dummies && ($i <= 0 || $i >= $fingers) ? $tie_y1 : $y1 - $li_over}]
    set shapes [list [logrex::paint::rect $diff_contact $x1 $y1 $x2 $y2] \
        [logrex::paint::rect locali $x1 $li_y1 $x2 [expr {$y2 + $li_over}]]]
    if {$i < 0 || $i > $fingers} {
        return [dict create shapes $shapes metal {}]
    }
    lappend shapes [logrex::paint::rect mcon $x1 $y1 $x2 $y2]
    return [dict create shapes $shapes metal [list [expr {$x1 - $m1_around}] [expr {$x2 + $m1_around}]]]
}

# N-well around everything, enclosing n-taps by difftap.10
proc logrex::mos::well {shapes} {
    set enclosure [logrex::rules::units difftap.10]
    lassign [logrex::paint::bbox $shapes] x1 y1 x2 y2
    return [linsert $shapes 0 [logrex::paint::rect nwell \
        [expr {$x1 - $enclosure}] [expr {$y1 - $enclosure}] [expr {$x2 + $enclosure}] [expr {$y2 + $enclosure}]]]
}

# Rows placed upwards at a pitch, with their dummies and tap strips
proc logrex::mos::stack {rows pitch} {
    set shapes {}
    set dummies {}
    set taps {}
    set dy 0
    foreach row $rows {
        lappend shapes {*}[logrex::paint::transform [dict get $row shapes] none 0 $dy]
        foreach box [dict get $row dummies] {
            lassign $box x1 y1 x2 y2
            lappend dummies [list poly $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
        }
        lappend taps [lindex [logrex::paint::transform [list [dict get $row tap]] none 0 $dy] 0]
        incr dy $pitch
    }
    return [dict create shapes $shapes dummies $dummies taps $taps]
}

# ROW OF FINGERS
# One row of a transistor array, drawn with its gate strap up. Columns of
# source and drain contacts alternate S, D, S from the left. Each end dummy
# shares the end diffusion, and its gate and outer diffusion are tied to the
# net of that diffusion in local interconnect below the row, so the dummy is
# shorted and never conducts. Returns a dict of shapes and places.
proc logrex::mos::row {polarity w l fingers dummies} {
    foreach {name rule} {
        contact licon.1 gate_space licon.11 diff_end licon.5a contact_end licon.5c
        li_over li.5 m1_over m1.5
        poly_around licon.8 poly_over licon.8a poly_space poly.2 endcap poly.8
        m1_space m1.2
    } {
        set $name [logrex::rules::units $rule]
    }
    if {$polarity eq "n"} {
        lassign {ndiff ndc} diff diff_contact
    } else {
        lassign {pdiff pdc} diff diff_contact
    }
    set via [via_size]
    set bus [logrex::paint::units 0.34 bus]
    set pitch [expr {$l + 2 * $gate_space + $contact}]
    set gates [expr {$fingers + 2 * $dummies}]
    set right [expr {2 * $diff_end + $gates * $pitch + $contact}]
    set shapes {}

    # diffusion
    lappend shapes [logrex::paint::rect $diff 0 0 $right $w]

    # gates
    set strap_y1 [expr {$w + $endcap + $poly_space}]
    set poly_contact_y1 [expr {$strap_y1 + $poly_around}]
    set poly_contact_y2 [expr {$poly_contact_y1 + $contact}]
    set strap_y2 [expr {$poly_contact_y2 + $poly_around}]
    set dummy_contact_y2 [expr {-$endcap - $poly_space - $poly_around}]
    set dummy_contact_y1 [expr {$dummy_contact_y2 - $contact}]
    set gate_boxes {}
    set dummy_boxes {}
    for {set k 0} {$k < $gates} {incr k} {
        set x1 [expr {$diff_end + $contact + $gate_space + $k * $pitch}]
        set x2 [expr {$x1 + $l}]
        set dummy [expr {$dummies && ($k == 0 || $k == $gates - 1)}]
        if {$dummy} {
            lappend shapes {*}[dummy_gate $x1 $l $w $dummy_contact_y1 $dummy_contact_y2]
            lappend dummy_boxes [list $x1 0 $x2 $w]
        } else {
            lappend shapes [logrex::paint::rect poly $x1 -$endcap $x2 $strap_y2]
            lappend gate_boxes [list $x1 $x2]
        }
    }

    # gate strap
    set gx1 [lindex $gate_boxes 0 0]
    set gx2 [lindex $gate_boxes end 1]
    set pcx1 [expr {min($gx1, ($gx1 + $gx2) / 2 - $contact / 2)}]
    set pcx2 [expr {max($gx2, $pcx1 + $contact)}]
    lappend shapes [logrex::paint::rect poly [expr {$pcx1 - $poly_over}] $strap_y1 [expr {$pcx2 + $poly_over}] $strap_y2]
    lappend shapes [logrex::paint::rect pc $pcx1 $poly_contact_y1 $pcx2 $poly_contact_y2]

    # source and drain columns
    set s_bus_y2 [expr {$dummy_contact_y1 - $m1_space}]
    set s_bus_y1 [expr {$s_bus_y2 - $bus}]
    set d_bus_y1 [expr {$poly_contact_y2 + $m1_over + $m1_space}]
    set d_bus_y2 [expr {$d_bus_y1 + $bus}]
    set drains {}
    set sources {}
    set y1 $contact_end
    set y2 [expr {$w - $contact_end}]
    for {set j 0} {$j <= $gates} {incr j} {
        set column [column $diff_contact $w $pitch $j $dummies $fingers $dummy_contact_y1]
        lappend shapes {*}[dict get $column shapes]
        if {[dict get $column metal] eq ""} {
            continue
        }
        lassign [dict get $column metal] mx1 mx2
        if {($j - $dummies) % 2} {
            lappend shapes [logrex::paint::rect metal1 $mx1 [expr {$y1 - $m1_over}] $mx2 $d_bus_y2]
            lappend drains [list $mx1 $mx2]
        } else {
            lappend shapes [logrex::paint::rect metal1 $mx1 $s_bus_y1 $mx2 [expr {$y2 + $m1_over}]]
            lappend sources [list $mx1 $mx2]
        }
    }

    # dummy ties below the row
    if {$dummies} {
        lappend shapes {*}[dummy_ties $gates $pitch $dummy_contact_y1 $dummy_contact_y2]
    }

    # gate pad, left of the first drain column
    set pad_x2 [expr {[lindex $drains 0 0] - $m1_space}]
    set pad_x1 [expr {$pad_x2 - max($via + 2 * [via_over], $contact + 2 * $m1_over)}]
    set mcon_x1 [expr {($pad_x1 + $pad_x2) / 2 - $contact / 2}]
    set mcon_x2 [expr {$mcon_x1 + $contact}]
    lappend shapes [logrex::paint::rect locali [expr {min($mcon_x1, $pcx1 - $li_over)}] $poly_contact_y1 \
        [expr {$pcx2 + $li_over}] $poly_contact_y2]
    lappend shapes [logrex::paint::rect mcon $mcon_x1 $poly_contact_y1 $mcon_x2 $poly_contact_y2]
    set gate_pad [logrex::paint::rect metal1 $pad_x1 [expr {$poly_contact_y1 - $m1_over}] \
        $pad_x2 [expr {$poly_contact_y2 + $m1_over}]]
    lappend shapes $gate_pad

    # drain and source buses
    set drain_bus [logrex::paint::rect metal1 [lindex $drains 0 0] $d_bus_y1 [lindex $drains end 1] $d_bus_y2]
    set source_bus [logrex::paint::rect metal1 [lindex $sources 0 0] $s_bus_y1 [lindex $sources end 1] $s_bus_y2]
    lappend shapes $drain_bus $source_bus

    # body tap strip, clear of the source bus by a via's bulge
    set strip [tap_strip $polarity [expr {min(0, $pad_x1)}] $right [expr {$s_bus_y1 - $m1_space - [via_bulge]}]]
    lappend shapes {*}[dict get $strip shapes]
    set tap_m1 [dict get $strip metal]

    return [dict create shapes $shapes right $right \
        top $d_bus_y2 bottom [lindex $tap_m1 2] \
        ports [dict create D $drain_bus G $gate_pad S $source_bus B $tap_m1] \
        dummies $dummy_boxes tap [dict get $strip box]]
}

# ARRAY OF ROWS
# Rows stack upwards; for more than one row, metal2 straps join the gate
# pads on the left and the drain, source and body buses on the right.
proc logrex::mos::array {polarity w l fingers multiplier dummies strap} {
    set row [row $polarity $w $l $fingers $dummies]
    set m1_space [logrex::rules::units m1.2]
    set pitch [expr {[dict get $row top] - [dict get $row bottom] + $m1_space + [via_bulge]}]
    set stacked [stack [lrepeat $multiplier $row] $pitch]
    set shapes [dict get $stacked shapes]
    set dummies_all [dict get $stacked dummies]
    set taps [dict get $stacked taps]

    # metal2 straps
    if {$multiplier > 1} {
        set x [expr {[dict get $row right] + $m1_space}]
        lappend shapes {*}[straps [dict get $row ports] {D S B G} G $x $pitch $multiplier]
    }

    # n-well around everything of a pfet array
    if {$polarity eq "p"} {
        set shapes [logrex::mos::well $shapes]
    }

    set ports {}
    foreach port {D G S B} {
        lappend ports [list $port {*}[dict get $row ports $port]]
    }
    if {$strap eq "bottom"} {
        set shapes [logrex::paint::transform $shapes y]
        set dummies_all [logrex::paint::transform $dummies_all y]
        set taps [logrex::paint::transform $taps y]
        set flipped {}
        foreach port $ports {
            lappend flipped [list [lindex $port 0] {*}[lindex [logrex::paint::transform [list [lrange $port 1 end]] y] 0]]
        }
        set ports $flipped
    }
    return [dict create shapes $shapes ports $ports dummies $dummies_all taps $taps]
}

# Cell dict of a drawn array, sizes in um
proc logrex::mos::describe {name drawn} {
    set ports [dict create]
    foreach port [dict get $drawn ports] {
        dict set ports [lindex $port 0] [dict create layer [lindex $port 1] box [logrex::paint::box_um [lrange $port 1 end]]]
    }
    set dummies {}
    foreach box [dict get $drawn dummies] {
        lappend dummies [logrex::paint::box_um $box]
    }
    set taps {}
    foreach box [dict get $drawn taps] {
        lappend taps [logrex::paint::box_um $box]
    }
    return [dict create name $name area_um2 [logrex::paint::area [dict get $drawn shapes]] \
        ports $ports dummies $dummies ring {} taps $taps]
}

# Generator body shared by nfet_array and pfet_array
proc logrex::mos::generate {cell polarity name arguments} {
    set o [logrex::paint::options $cell {
        w required l required fingers required multiplier 1 dummies 1 strap top
        kit sky130A folder build/mag
    } $arguments]
    logrex::paint::check_kit $cell [dict get $o kit]
    set w [logrex::paint::size $cell w [dict get $o w] [logrex::rules::value difftap.2] difftap.2]
    set l [logrex::paint::size $cell l [dict get $o l] [logrex::rules::value poly.1a] poly.1a]
    set fingers [logrex::paint::count $cell fingers [dict get $o fingers]]
    set multiplier [logrex::paint::count $cell multiplier [dict get $o multiplier]]
    set dummies [logrex::paint::choice $cell dummies [dict get $o dummies] {0 1}]
    set strap [logrex::paint::choice $cell strap [dict get $o strap] {top bottom}]

    set drawn [array $polarity $w $l $fingers $multiplier $dummies $strap]
    logrex::paint::open_cell $name
    logrex::paint::emit [dict get $drawn shapes]
    logrex::paint::ports [dict get $drawn ports]
    logrex::paint::save_cell $name [dict get $o folder]
    return [describe $name $drawn]
}

namespace eval logrex::match {}

# MATCHED ROW
# One row of two devices A and B with a common source. Columns alternate
# source and drain from the left, and each unit of the row string is two
# fingers of one device around its own drain column. A poly bridge joins the
# two gates of a unit and carries its contact. Gates of A meet a line of
# local interconnect at the first level above the row, gates of B at the
# second, and with a common gate every unit sits on the first. Drains rise
# in metal1 to a metal2 bus for each device, the source bus and the body tap
# lie below the row, and end dummies are tied down as in an array row.
proc logrex::match::row {polarity w l units dummies common} {
    foreach {name rule} {
        contact licon.1 gate_space licon.11 diff_end licon.5a contact_end licon.5c
        li_over li.5 li_space li.3 m1_around m1.4 m1_over m1.5
        poly_around licon.8 poly_space poly.2 endcap poly.8
        m1_space m1.2 m2_space m2.2
    } {
        set $name [logrex::rules::units $rule]
    }
    if {$polarity eq "n"} {
        lassign {ndiff ndc} diff diff_contact
    } else {
        lassign {pdiff pdc} diff diff_contact
    }
    set via [logrex::mos::via_size]
    set via_over [logrex::mos::via_over]
    set column [expr {$contact + 2 * $m1_around}]
    set bulge [logrex::mos::via_bulge]
    set pad_gap [expr {$m1_space + $bulge + $via_over}]
    set bus [logrex::paint::units 0.34 bus]
    set pitch [expr {$l + 2 * $gate_space + $contact}]
    set count [string length $units]
    set gates [expr {2 * $count + 2 * $dummies}]
    set right [expr {2 * $diff_end + $gates * $pitch + $contact}]
    set shapes {}

    # levels above the row
    set level(A,pc_y1) [expr {$w + $endcap + $poly_space + $poly_around}]
    set level(A,pc_y2) [expr {$level(A,pc_y1) + $contact}]
    set level(B,pc_y1) [expr {$level(A,pc_y2) + $li_space}]
    set level(B,pc_y2) [expr {$level(B,pc_y1) + $contact}]
    set top_level [expr {$common ? "A" : "B"}]
    set bus_y1(A) [expr {$level($top_level,pc_y2) + $m1_over + $m1_space + $via_over}]
    set bus_y2(A) [expr {$bus_y1(A) + $via}]
    set bus_y1(B) [expr {$bus_y2(A) + $m2_space}]
    set bus_y2(B) [expr {$bus_y1(B) + $via}]

    # diffusion
    lappend shapes [logrex::paint::rect $diff 0 0 $right $w]

    # gates and their bridges
    set dummy_contact_y2 [expr {-$endcap - $poly_space - $poly_around}]
    set dummy_contact_y1 [expr {$dummy_contact_y2 - $contact}]
    set dummy_boxes {}
    set gate_x1 {}
    for {set k 0} {$k < $gates} {incr k} {
        lappend gate_x1 [expr {$diff_end + $contact + $gate_space + $k * $pitch}]
    }
    foreach k [expr {$dummies ? [list 0 [expr {$gates - 1}]] : {}}] {
        set x1 [lindex $gate_x1 $k]
        lappend shapes {*}[logrex::mos::dummy_gate $x1 $l $w $dummy_contact_y1 $dummy_contact_y2]
        lappend dummy_boxes [list $x1 0 [expr {$x1 + $l}] $w]
    }
    set contacts [dict create A {} B {}]
    set drains [dict create A {} B {}]
    for {set u 0} {$u < $count} {incr u} {
        set device [string index $units $u]
        set gate_level [expr {$common ? "A" : $device}]
        set k [expr {$dummies + 2 * $u}]
        set x1 [lindex $gate_x1 $k]
        set x2 [expr {[lindex $gate_x1 [expr {$k + 1}]] + $l}]
        set pc_y1 $level($gate_level,pc_y1)
        set pc_y2 $level($gate_level,pc_y2)
        set bridge_y1 [expr {$pc_y1 - $poly_around}]
        set bridge_y2 [expr {$pc_y2 + $poly_around}]
        lappend shapes [logrex::paint::rect poly $x1 -$endcap [expr {$x1 + $l}] $bridge_y2]
        lappend shapes [logrex::paint::rect poly [expr {$x2 - $l}] -$endcap $x2 $bridge_y2]
        lappend shapes [logrex::paint::rect poly $x1 $bridge_y1 $x2 $bridge_y2]
        set column_x1 [expr {$diff_end + ($k + 1) * $pitch}]
        lappend shapes [logrex::paint::rect pc $column_x1 $pc_y1 [expr {$column_x1 + $contact}] $pc_y2]
        dict lappend contacts $gate_level $column_x1
        dict lappend drains $device [expr {$column_x1 - $m1_around}]
    }

    # source and drain columns
    set s_bus_y2 [expr {$dummy_contact_y1 - $m1_space}]
    set s_bus_y1 [expr {$s_bus_y2 - $bus}]
    set sources {}
    set y1 $contact_end
    set y2 [expr {$w - $contact_end}]
    for {set j 0} {$j <= $gates} {incr j} {
        set place [logrex::mos::column $diff_contact $w $pitch $j $dummies [expr {2 * $count}] $dummy_contact_y1]
        lappend shapes {*}[dict get $place shapes]
        if {[dict get $place metal] eq ""} {
            continue
        }
        lassign [dict get $place metal] mx1 mx2
        set i [expr {$j - $dummies}]
        if {$i % 2 == 0} {
            lappend shapes [logrex::paint::rect metal1 $mx1 $s_bus_y1 $mx2 [expr {$y2 + $m1_over}]]
            lappend sources $mx1
            continue
        }
        set device [string index $units [expr {($i - 1) / 2}]]
        set vx1 [expr {$mx1 - $bulge}]
        lappend shapes [logrex::paint::rect metal1 $mx1 [expr {$y1 - $m1_over}] $mx2 [expr {$bus_y2($device) + $via_over}]]
        lappend shapes [logrex::paint::rect metal1 $vx1 [expr {$bus_y1($device) - $via_over}] \
            [expr {$vx1 + $via}] [expr {$bus_y2($device) + $via_over}]]
        lappend shapes [logrex::paint::rect via1 $vx1 $bus_y1($device) [expr {$vx1 + $via}] $bus_y2($device)]
    }

    # dummy ties below the row
    if {$dummies} {
        lappend shapes {*}[logrex::mos::dummy_ties $gates $pitch $dummy_contact_y1 $dummy_contact_y2]
    }

    # gate lines and pads, A on the left and B on the right
    set first_drain [expr {min([lindex [dict get $drains A] 0], [lindex [dict get $drains B] 0])}]
    set last_drain [expr {max([lindex [dict get $drains A] end], [lindex [dict get $drains B] end]) + $column}]
    set pad_width [expr {max($via + 2 * $via_over, $contact + 2 * $m1_over)}]
    set pad_x(A) [expr {$first_drain - $pad_gap - $pad_width}]
    set pad_x(B) [expr {$last_drain + $pad_gap}]
    set pads [dict create]
    foreach gate_level [expr {$common ? "A" : {A B}}] {
        set pc_y1 $level($gate_level,pc_y1)
        set pc_y2 $level($gate_level,pc_y2)
        set mcon_x1 [expr {$pad_x($gate_level) + $pad_width / 2 - $contact / 2}]
        set mcon_x2 [expr {$mcon_x1 + $contact}]
        set columns [dict get $contacts $gate_level]
        set line_x1 [expr {min($mcon_x1, [lindex $columns 0] - $li_over)}]
        set line_x2 [expr {max($mcon_x2, [lindex $columns end] + $contact + $li_over)}]
        lappend shapes [logrex::paint::rect locali $line_x1 $pc_y1 $line_x2 $pc_y2]
        lappend shapes [logrex::paint::rect mcon $mcon_x1 $pc_y1 $mcon_x2 $pc_y2]
        set pad [logrex::paint::rect metal1 $pad_x($gate_level) [expr {$pc_y1 - $m1_over}] \
            [expr {$pad_x($gate_level) + $pad_width}] [expr {$pc_y2 + $m1_over}]]
        lappend shapes $pad
        dict set pads $gate_level $pad
    }

    # drain buses
    set buses [dict create]
    foreach device {A B} {
        set xs [dict get $drains $device]
        set x1 [expr {[lindex $xs 0] - $bulge - $via_over}]
        set x2 [expr {[lindex $xs end] - $bulge + $via + $via_over}]
        dict set buses $device [logrex::paint::rect metal2 $x1 $bus_y1($device) $x2 $bus_y2($device)]
    }

    # gate tied to the reference drain
    if {$common} {
        lassign [dict get $pads A] layer x1 y1 x2 y2
        set vx1 [expr {$x1 + ($x2 - $x1 - $via) / 2}]
        lappend shapes [logrex::paint::rect metal1 $x1 $y1 $x2 [expr {$bus_y2(A) + $via_over}]]
        lappend shapes [logrex::paint::rect via1 $vx1 $bus_y1(A) [expr {$vx1 + $via}] $bus_y2(A)]
        lassign [dict get $buses A] layer x1 y1 x2 y2
        dict set buses A [logrex::paint::rect metal2 [expr {$vx1 - $via_over}] $y1 $x2 $y2]
    }
    lappend shapes {*}[dict values $buses]

    # source bus
    set source_bus [logrex::paint::rect metal1 [lindex $sources 0] $s_bus_y1 [expr {[lindex $sources end] + $column}] $s_bus_y2]
    lappend shapes $source_bus

    # body tap strip, clear of the source bus by a via's bulge
    set tap_x2 [expr {$common ? $right : max($right, $pad_x(B) + $pad_width)}]
    set strip [logrex::mos::tap_strip $polarity [expr {min(0, $pad_x(A))}] $tap_x2 \
        [expr {$s_bus_y1 - $m1_space - [logrex::mos::via_bulge]}]]
    lappend shapes {*}[dict get $strip shapes]
    set tap_m1 [dict get $strip metal]
    set tap_box [dict get $strip box]

    set ports [dict create DA [dict get $buses A] DB [dict get $buses B] GA [dict get $pads A] S $source_bus B $tap_m1]
    if {!$common} {
        dict set ports GB [dict get $pads B]
    }
    lassign [logrex::paint::bbox $shapes] x1 y1 x2 y2
    return [dict create shapes $shapes right $x2 top $y2 bottom $y1 \
        ports $ports dummies $dummy_boxes tap $tap_box]
}

# BLOCK OF ROWS
# Rows stack upwards. For more than one row a metal2 strap joins the gate
# pads of A on the left, and metal1 stubs take every other port to its own
# metal2 strap on the right; the drain buses first drop to metal1 beyond
# the row's last column.
proc logrex::match::block {polarity w l rows dummies common} {
    set via [logrex::mos::via_size]
    set via_over [logrex::mos::via_over]
    set m1_space [logrex::rules::units m1.2]
    set m2_space [logrex::rules::units m2.2]
    set drawn {}
    foreach units $rows {
        lappend drawn [row $polarity $w $l $units $dummies $common]
    }
    set first [lindex $drawn 0]
    set pitch [expr {[dict get $first top] - [dict get $first bottom] + $m1_space + [logrex::mos::via_bulge]}]
    set right [dict get $first right]
    set stacked [logrex::mos::stack $drawn $pitch]
    set shapes [dict get $stacked shapes]
    set ports [dict get $first ports]

    if {[llength $rows] > 1} {
        # drain buses down to metal1 past the last column
        set drop_x1 [expr {$right + $m1_space}]
        foreach port {DA DB} {
            for {set r 0} {$r < [llength $rows]} {incr r} {
                lassign [dict get [lindex $drawn $r] ports $port] layer x1 y1 x2 y2
                set dy [expr {$r * $pitch}]
                lappend shapes [logrex::paint::rect metal2 $x2 [expr {$y1 + $dy}] [expr {$drop_x1 + $via + $via_over}] [expr {$y2 + $dy}]]
                lappend shapes [logrex::paint::rect via1 $drop_x1 [expr {$y1 + $dy}] [expr {$drop_x1 + $via}] [expr {$y2 + $dy}]]
            }
            dict set ports $port [list metal1 [expr {$drop_x1 - $via_over}] $y1 [expr {$drop_x1 + $via}] $y2]
        }

        # straps
        set x [expr {$drop_x1 + $via + $via_over + $m2_space + $via_over}]
        set joined [expr {$common ? {DA DB S B} : {DA DB S B GB GA}}]
        lappend shapes {*}[logrex::mos::straps $ports $joined GA $x $pitch [llength $rows]]
        foreach port {DA DB} {
            dict set ports $port [dict get $first ports $port]
        }
    }
    return [dict create shapes $shapes ports $ports dummies [dict get $stacked dummies] taps [dict get $stacked taps]]
}

# GUARD RING
# A contacted tap ring around everything drawn, clear of it by the larger
# of the diffusion and metal spacings, joined to the body through the tap
# strips of the rows, which reach out to its metal1 on the left.
proc logrex::match::guard {polarity shapes taps} {
    set contact [logrex::rules::units licon.1]
    set tap_over [logrex::rules::units licon.7]
    set m1_over [logrex::rules::units m1.5]
    set width [expr {$contact + 2 * $tap_over}]
    if {$polarity eq "n"} {
        lassign {psd psc} tap tap_contact
    } else {
        lassign {nsd nsc} tap tap_contact
    }
    set ring [logrex::tap::around $tap $tap_contact $shapes [logrex::rules::units difftap.3] $width]
    set ring_shapes [dict get $ring shapes]
    lassign [dict get $ring inner] x1 y1 x2 y2
    set inset [expr {($width - $contact) / 2 - $m1_over}]
    set links {}
    foreach box $taps {
        lassign $box layer a b c d
        set metal_y1 [expr {$b + $tap_over - [logrex::rules::units m1.4]}]
        set metal_y2 [expr {$d - $tap_over + [logrex::rules::units m1.4]}]
        lappend links [logrex::paint::rect metal1 [expr {$x1 - $inset - 1}] $metal_y1 [expr {$a + $tap_over}] $metal_y2]
    }
    return [dict create shapes $ring_shapes links $links \
        ring [dict create layer $tap width [logrex::paint::um $width] \
            inner [list [logrex::paint::um $x1] [logrex::paint::um $y1] [logrex::paint::um $x2] [logrex::paint::um $y2]]]]
}

# Cell dict of a drawn block, sizes in um
proc logrex::match::describe {name shapes ports dummies taps ring} {
    set port_dict [dict create]
    foreach {port box} $ports {
        dict set port_dict $port [dict create layer [lindex $box 0] box [logrex::paint::box_um $box]]
    }
    set dummy_boxes {}
    foreach box $dummies {
        lappend dummy_boxes [logrex::paint::box_um $box]
    }
    set tap_boxes {}
    foreach box $taps {
        lappend tap_boxes [logrex::paint::box_um $box]
    }
    return [dict create name $name area_um2 [logrex::paint::area $shapes] \
        ports $port_dict dummies $dummy_boxes ring $ring taps $tap_boxes]
}

# Common checks of size and finger options
proc logrex::match::sizes {cell o} {
    set w [logrex::paint::size $cell w [dict get $o w] [logrex::rules::value difftap.2] difftap.2]
    set l [logrex::paint::size $cell l [dict get $o l] [logrex::rules::value poly.1a] poly.1a]
    set fingers [logrex::paint::count $cell fingers [dict get $o fingers] 2]
    if {$fingers % 2} {
        error "logrex: $cell: fingers $fingers is odd, and two fingers share each drain"
    }
    set multiplier [logrex::paint::count $cell multiplier [dict get $o multiplier]]
    set polarity [logrex::paint::choice $cell polarity [dict get $o polarity] {n p}]
    return [list $polarity $w $l [expr {$fingers / 2}] $multiplier]
}

# Paint, label and save a block; returns its dict
proc logrex::match::emit {cell name folder polarity drawn port_names with_ring} {
    set shapes [dict get $drawn shapes]
    set ring {}
    if {$with_ring} {
        set guard [guard $polarity $shapes [dict get $drawn taps]]
        lappend shapes {*}[dict get $guard links] {*}[dict get $guard shapes]
        set ring [dict get $guard ring]
    }
    if {$polarity eq "p"} {
        set shapes [logrex::mos::well $shapes]
    }
    set ports {}
    set labels {}
    foreach {port inner} $port_names {
        set box [dict get $drawn ports $inner]
        lappend ports $port $box
        lappend labels [list $port {*}$box]
    }
    logrex::paint::open_cell $name
    logrex::paint::emit $shapes
    logrex::paint::ports $labels
    logrex::paint::save_cell $name $folder
    return [describe $name $shapes $ports [dict get $drawn dummies] [dict get $drawn taps] $ring]
}

# Generator body shared by both pairs
proc logrex::match::pair {cell patterns name arguments} {
    set o [logrex::paint::options $cell [list \
        polarity required w required l required fingers required multiplier 1 \
        pattern [lindex $patterns 0] dummies 1 kit sky130A folder build/mag] $arguments]
    logrex::paint::check_kit $cell [dict get $o kit]
    lassign [sizes $cell $o] polarity w l units multiplier
    set pattern [logrex::paint::choice $cell pattern [dict get $o pattern] $patterns]
    set dummies [logrex::paint::choice $cell dummies [dict get $o dummies] {0 1}]
    if {!$dummies} {
        error "logrex: $cell: dummies 0 is refused, because a matched pair always has its end dummies"
    }
    if {[catch {logrex::pattern::pair $pattern $units $multiplier} rows]} {
        error "logrex: $cell: $rows"
    }
    set drawn [block $polarity $w $l $rows $dummies 0]
    return [emit $cell $name [dict get $o folder] $polarity $drawn {DA DA DB DB GA GA GB GB S S B B} 1]
}

proc logrex::match::mirror {cell name arguments} {
    set o [logrex::paint::options $cell {
        polarity required w required l required fingers required ratio required multiplier 1
        kit sky130A folder build/mag
    } $arguments]
    logrex::paint::check_kit $cell [dict get $o kit]
    lassign [sizes $cell $o] polarity w l units multiplier
    set ratio [logrex::paint::count $cell ratio [dict get $o ratio]]
    set rows [lrepeat $multiplier [logrex::pattern::mirror $units [expr {$units * $ratio}]]]
    set drawn [block $polarity $w $l $rows 1 1]
    return [emit $cell $name [dict get $o folder] $polarity $drawn {IN DA OUT DB S S B B} 0]
}

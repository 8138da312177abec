namespace eval logrex::paint {
    # Magic's internal unit under the kit's magicrc
    variable grid 0.005
    variable kits {sky130A}
}

# Size in um to grid units
proc logrex::paint::units {value {what size}} {
    variable grid
    if {![string is double -strict $value]} {
        error "logrex: paint: $what '$value' is not a number"
    }
    set exact [expr {$value / $grid}]
    set whole [expr {round($exact)}]
    if {abs($exact - $whole) > 0.1} {
        error "logrex: paint: $what $value um is off the [expr {$grid * 1000}] nm grid"
    }
    return $whole
}

proc logrex::paint::um {units} {
    variable grid
    return [expr {double(round($units * $grid * 1e6)) / 1e6}]
}

proc logrex::paint::check_kit {cell kit} {
    variable kits
    if {$kit ni $kits} {
        error "logrex: $cell: unknown kit $kit, expected one of [join $kits {, }]"
    }
}

# Options of a generator against its defaults
proc logrex::paint::options {cell defaults arguments} {
    if {[llength $arguments] % 2} {
        error "logrex: $cell: options come in pairs, got '$arguments'"
    }
    set given [dict create]
    foreach {key value} $arguments {
        if {![string match -* $key]} {
            error "logrex: $cell: '$key' is not an option"
        }
        set key [string range $key 1 end]
        if {![dict exists $defaults $key]} {
            error "logrex: $cell: unknown option -$key, expected one of -[join [dict keys $defaults] {, -}]"
        }
        dict set given $key $value
    }
    set merged [dict merge $defaults $given]
    dict for {key value} $merged {
        if {$value eq "required"} {
            error "logrex: $cell: missing option -$key"
        }
    }
    return $merged
}

# Size option to grid units with a lower bound
proc logrex::paint::size {cell name value minimum {rule ""}} {
    if {[catch {units $value $name} result]} {
        regsub {^logrex: paint: } $result "" result
        error "logrex: $cell: $result"
    }
    set least [units $minimum]
    if {$result < $least} {
        set why [expr {$rule eq "" ? "" : " ($rule)"}]
        error "logrex: $cell: $name $value um is under the minimum [um $least] um$why"
    }
    return $result
}

proc logrex::paint::count {cell name value {minimum 1}} {
    if {![string is integer -strict $value]} {
        error "logrex: $cell: $name '$value' is not a whole number"
    }
    if {$value < $minimum} {
        error "logrex: $cell: $name $value is under $minimum"
    }
    return $value
}

proc logrex::paint::choice {cell name value allowed} {
    if {$value ni $allowed} {
        error "logrex: $cell: $name '$value' is not one of [join $allowed {, }]"
    }
    return $value
}

# SHAPES
# A shape is {layer x1 y1 x2 y2} in grid units.

proc logrex::paint::rect {layer x1 y1 x2 y2} {
    return [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc logrex::paint::grow {shape by} {
    lassign $shape layer x1 y1 x2 y2
    return [list $layer [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

proc logrex::paint::bbox {shapes} {
    set first 1
    foreach shape $shapes {
        lassign $shape layer a b c d
        if {$first} {
            lassign [list $a $b $c $d] x1 y1 x2 y2
            set first 0
            continue
        }
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    if {$first} {
        error "logrex: paint: no shapes"
    }
    return [list $x1 $y1 $x2 $y2]
}

# Four sides of a ring whose opening is x1 y1 x2 y2, grown by offset
proc logrex::paint::ring {layer x1 y1 x2 y2 offset width} {
    set a1 [expr {$x1 - $offset - $width}]
    set b1 [expr {$y1 - $offset - $width}]
    set a2 [expr {$x2 + $offset + $width}]
    set b2 [expr {$y2 + $offset + $width}]
    set c1 [expr {$x1 - $offset}]
    set d1 [expr {$y1 - $offset}]
    set c2 [expr {$x2 + $offset}]
    set d2 [expr {$y2 + $offset}]
    return [list [rect $layer $a1 $b1 $a2 $d1] [rect $layer $a1 $d2 $a2 $b2] \
        [rect $layer $a1 $d1 $c1 $d2] [rect $layer $c2 $d1 $a2 $d2]]
}

# Pieces of a long rectangle, each `piece` long along its longer side, the
# first and last at its ends and the rest spread at most `pitch` apart
proc logrex::paint::dashes {shape piece pitch} {
    lassign $shape layer x1 y1 x2 y2
    set along_x [expr {$x2 - $x1 >= $y2 - $y1}]
    set start [expr {$along_x ? $x1 : $y1}]
    set length [expr {($along_x ? $x2 : $y2) - $start}]
    if {$length <= $piece} {
        return [list $shape]
    }
    set count [expr {int(ceil(double($length - $piece) / $pitch)) + 1}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set a [expr {$start + (($length - $piece) * $i) / ($count - 1)}]
        set b [expr {$a + $piece}]
        lappend result [expr {$along_x ? [list $layer $a $y1 $b $y2] : [list $layer $x1 $a $x2 $b]}]
    }
    return $result
}

# Mirror about y = 0 or x = 0, or shift
proc logrex::paint::transform {shapes {flip none} {dx 0} {dy 0}} {
    set result {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        switch -- $flip {
            y {lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2}
            x {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
        }
        lappend result [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $result
}

# Area of the written GDS in um2: implants and nitride cuts reach past
# what is painted, so they are added before the box is taken.
proc logrex::paint::area {shapes} {
    set reach [dict create \
        ndiff [logrex::rules::units nsd.5a] pdiff [logrex::rules::units psd.5a] \
        nfet [logrex::rules::units nsd.5a] pfet [logrex::rules::units psd.5a] \
        ndc [logrex::rules::units nsd.5a] pdc [logrex::rules::units psd.5a] \
        psd [logrex::rules::units psd.5a] nsd [logrex::rules::units nsd.5a] \
        psc [logrex::rules::units psd.5a] nsc [logrex::rules::units nsd.5a] \
        pc [logrex::rules::units npc.5]]
    set grown {}
    foreach shape $shapes {
        set layer [lindex $shape 0]
        lappend grown [expr {[dict exists $reach $layer] ? [grow $shape [dict get $reach $layer]] : $shape}]
    }
    lassign [bbox $grown] x1 y1 x2 y2
    variable grid
    return [expr {round(($x2 - $x1) * ($y2 - $y1) * $grid * $grid * 1e6) / 1e6}]
}

proc logrex::paint::box_um {shape} {
    lassign $shape layer x1 y1 x2 y2
    return [list [um $x1] [um $y1] [um $x2] [um $y2]]
}

# MAGIC
# Everything below needs Magic with the kit's technology loaded.

proc logrex::paint::open_cell {name} {
    if {[magic::tech name] ne "sky130A"} {
        error "logrex: paint: Magic has technology [magic::tech name], not sky130A"
    }
    magic::units internal
    magic::snap internal
    magic::cellname create $name
    magic::load $name
    magic::select top cell
    magic::erase *
}

proc logrex::paint::emit {shapes} {
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        magic::box values $x1 $y1 $x2 $y2
        magic::paint $layer
    }
}

# Ports in order, each {name layer x1 y1 x2 y2}
proc logrex::paint::ports {ports} {
    set index 0
    foreach port $ports {
        lassign $port name layer x1 y1 x2 y2
        magic::box values $x1 $y1 $x2 $y2
        magic::label $name c $layer
        magic::port make [incr index]
    }
}

proc logrex::paint::save_cell {name folder} {
    file mkdir $folder
    magic::select top cell
    magic::save [file join $folder $name]
}

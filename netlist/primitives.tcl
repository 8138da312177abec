set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout sizes.tcl]
source [file join $root layout pattern.tcl]

namespace eval logrex::netlist {}

proc logrex::netlist::option {name options key} {
    if {![dict exists $options -$key]} {
        error "logrex: netlist: $name has no -$key in layout/sizes.tcl"
    }
    return [dict get $options -$key]
}

# Fingers as separate devices, the form that extraction gives
proc logrex::netlist::array {name model options} {
    foreach key {w l fingers multiplier dummies} {
        set $key [option $name $options $key]
    }
    set lines [list ".subckt $name D G S B"]
    set index 0
    for {set row 0} {$row < $multiplier} {incr row} {
        for {set finger 0} {$finger < $fingers} {incr finger} {
            lappend lines "XM[incr index] D G S B $model w=$w l=$l"
        }
        if {$dummies} {
            set end [expr {$fingers % 2 ? "D" : "S"}]
            lappend lines "XM[incr index] S S S B $model w=$w l=$l"
            lappend lines "XM[incr index] $end $end $end B $model w=$w l=$l"
        }
    }
    lappend lines ".ends"
    return [join $lines \n]
}

proc logrex::netlist::model {name options} {
    switch -- [option $name $options polarity] {
        n {return sky130_fd_pr__nfet_01v8}
        p {return sky130_fd_pr__pfet_01v8}
    }
    error "logrex: netlist: $name has polarity '[dict get $options -polarity]', not n or p"
}

# Rows of units as the layout draws them, two fingers a unit
proc logrex::netlist::rows {name type options} {
    set units [expr {[option $name $options fingers] / 2}]
    set multiplier [option $name $options multiplier]
    if {$type eq "mirror"} {
        set row [logrex::pattern::mirror $units [expr {$units * [option $name $options ratio]}]]
        return [lrepeat $multiplier $row]
    }
    return [logrex::pattern::pair [option $name $options pattern] $units $multiplier]
}

# Matched devices A and B with a common source, end dummies on every row
proc logrex::netlist::matched {name type options} {
    set model [model $name $options]
    set w [option $name $options w]
    set l [option $name $options l]
    if {$type eq "mirror"} {
        set ports {IN OUT S B}
        set nets {A {IN IN} B {OUT IN}}
        set dummies 1
    } else {
        set ports {DA DB GA GB S B}
        set nets {A {DA GA} B {DB GB}}
        set dummies [option $name $options dummies]
    }
    set lines [list ".subckt $name $ports"]
    set index 0
    foreach row [rows $name $type $options] {
        foreach unit [split $row ""] {
            lassign [dict get $nets $unit] drain gate
            lappend lines "XM[incr index] $drain $gate S B $model w=$w l=$l"
            lappend lines "XM[incr index] $drain $gate S B $model w=$w l=$l"
        }
        if {$dummies} {
            lappend lines "XM[incr index] S S S B $model w=$w l=$l"
            lappend lines "XM[incr index] S S S B $model w=$w l=$l"
        }
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# Segments of each series step between its two nodes, dummies on B
proc logrex::netlist::resistor {name options} {
    foreach key {model w l series parallel multiplier dummies} {
        set $key [option $name $options $key]
    }
    set device sky130_fd_pr__res_${model}_[string map {. p} [format %.2f $w]]
    set lines [list ".subckt $name P N B"]
    set index 0
    for {set step 0} {$step < $series} {incr step} {
        set from [expr {$step == 0 ? "P" : "n$step"}]
        set to [expr {$step == $series - 1 ? "N" : "n[expr {$step + 1}]"}]
        for {set segment 0} {$segment < $parallel} {incr segment} {
            lappend lines "XR[incr index] $from $to B $device l=$l"
        }
    }
    for {set dummy 0} {$dummy < 2 * $multiplier * $dummies} {incr dummy} {
        lappend lines "XR[incr index] B B B $device l=$l"
    }
    lappend lines ".ends"
    return [join $lines \n]
}

# Units between TOP and BOT, the dummy ring's units on BOT alone
proc logrex::netlist::capacitor {name options} {
    foreach key {w l fingers multiplier dummies} {
        set $key [option $name $options $key]
    }
    set units [expr {$fingers * $multiplier}]
    set ring [expr {$dummies ? ($fingers + 2) * ($multiplier + 2) - $units : 0}]
    set lines [list ".subckt $name TOP BOT"]
    set index 0
    foreach {count nets} [list $units {TOP BOT} $ring {BOT BOT}] {
        for {set unit 0} {$unit < $count} {incr unit} {
            lappend lines "XC[incr index] $nets sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
        }
    }
    lappend lines ".ends"
    return [join $lines \n]
}

proc logrex::netlist::cell {name type options} {
    switch -- $type {
        nfet_array {return [array $name sky130_fd_pr__nfet_01v8 $options]}
        pfet_array {return [array $name sky130_fd_pr__pfet_01v8 $options]}
        ptap_ring {return ".subckt $name B\n.ends"}
        nwell_ring {return ".subckt $name W\n.ends"}
        mirror - pair_interdigitated - pair_common_centroid {return [matched $name $type $options]}
        res_high_po_array {return [resistor $name $options]}
        mim_array {return [capacitor $name $options]}
    }
    error "logrex: netlist: no subcircuit for type $type"
}

proc logrex::netlist::write {folder} {
    file mkdir [file join $folder reference]
    foreach entry [logrex::sizes::list_cells] {
        lassign $entry name type options
        set text [cell $name $type $options]
        set out [open [file join $folder $name.spice] w]
        puts $out "* $name, written by netlist/primitives.tcl from layout/sizes.tcl\n$text"
        close $out

        # same subcircuit under another name, for benches that compare
        set out [open [file join $folder reference $name.spice] w]
        puts $out "* ${name}_schematic, written by netlist/primitives.tcl from layout/sizes.tcl"
        puts $out [regsub "^.subckt $name " $text ".subckt ${name}_schematic "]
        close $out
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    logrex::netlist::write [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build netlist]}]
}

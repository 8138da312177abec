set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout sizes.tcl]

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

proc logrex::netlist::cell {name type options} {
    switch -- $type {
        nfet_array {return [array $name sky130_fd_pr__nfet_01v8 $options]}
        pfet_array {return [array $name sky130_fd_pr__pfet_01v8 $options]}
        ptap_ring {return ".subckt $name B\n.ends"}
        nwell_ring {return ".subckt $name W\n.ends"}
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

namespace eval logrex::cell {}

set here [file dirname [file normalize [info script]]]
foreach file {rules.tcl paint.tcl pattern.tcl mos.tcl tap.tcl match.tcl resistor.tcl capacitor.tcl} {
    source [file join $here $file]
}
foreach file [lsort [glob -directory [file join $here cells] *.tcl]] {
    source $file
}
unset here file

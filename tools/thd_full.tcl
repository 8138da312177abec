namespace eval logrex {}

# DATASHEET LISTS, PEAK TO PEAK IN A
# Amplifier mode spans the same output currents as bypass, ten times less input
set logrex::thd_full_lists {
    bipolar_list {20e-6 30e-6 50e-6 70e-6 100e-6 150e-6 200e-6 250e-6 300e-6 350e-6 400e-6 500e-6 600e-6 700e-6 800e-6 1000e-6 1400e-6 2000e-6}
    unipolar_list {20e-6 30e-6 50e-6 70e-6 100e-6 150e-6 200e-6 250e-6 300e-6 350e-6 400e-6 500e-6 600e-6 700e-6 800e-6 1000e-6 1400e-6 2000e-6}
    amplifier_list {2e-6 3e-6 5e-6 7e-6 10e-6 15e-6 20e-6 25e-6 30e-6 35e-6 40e-6 50e-6 70e-6 100e-6 140e-6 200e-6}
}

# The thd deck with the datasheet's lists in place of its own, each list line
# required once
proc logrex::thd_full {text} {
    foreach {name values} $::logrex::thd_full_lists {
        set pattern "^set $name = \\(\[^\n\]*\\)$"
        set count [regexp -all -line -- $pattern $text]
        if {$count != 1} {
            error "logrex: thd_full: the deck sets $name on $count lines, not one"
        }
        regsub -line -- $pattern $text "set $name = ( $values )" text
    }
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/thd_full.tcl build/netlist/tb_thd.spice build/netlist/tb_thd_full.spice"
        exit 2
    }
    lassign $argv source target
    if {[catch {
        set in [open $source]
        set text [read $in]
        close $in
        set text [logrex::thd_full $text]
        set out [open $target w]
        puts -nonewline $out $text
        close $out
    } message]} {
        puts stderr $message
        exit 1
    }
}

set root [file dirname [file dirname [file normalize [info script]]]]

foreach part {tables kit wiring pending circuits budget noise distortion bias design predictions report} {
    source [file join $root sizing $part.tcl]
}

# MAIN

# Every corner of the limits and of the full corners, CI corners first
proc logrex::sizing::all_corners {limits_path full_path} {
    concat [dict get [read_limits $limits_path] corners] [dict get [read_limits $full_path] corners]
}

proc logrex::sizing::main {tables_folder drain_folder limits_path full_path pending_path kit folder} {
    set keys [saturation_pending $pending_path]
    set tables [read_tables $tables_folder]
    set limits [read_limits $limits_path]
    set corners [all_corners $limits_path $full_path]
    set drain [read_drain_tables $drain_folder $corners]
    set slopes [kit_mismatch $kit]
    set sizes [design $tables $drain $kit $corners $slopes]
    set results {}
    foreach corner [dict get $limits corners] {
        lappend results [evaluate $sizes $tables $drain $kit $corner $slopes]
    }
    set balances {}
    foreach corner $corners {
        set values [kit_values $kit [corner_values $corner]]
        set corner_drain [dict get $drain [dict get $corner name]]
        set b [bias $sizes $corner_drain $corner $values $slopes]
        dict set b saturation [saturation_margins $sizes $corner_drain $b [dict get $corner vdd]]
        lappend balances $b
    }
    set checks [checks $limits $results $balances [lmap corner $corners {dict get $corner name}]]
    lassign [judge_checks $checks $keys] judged lines failed
    set faults [faults $sizes $tables $drain $kit [lindex [dict get $limits corners] 0] $slopes]
    set report [report_text $sizes $limits $results $balances $judged $faults \
        [wiring_markdown [file join $kit libs.tech magic sky130A.tech]]]
    foreach {name text} [list frontend_sizes.spice [sizes_text $sizes] report.md $report] {
        set out [open [file join $folder $name] w]
        puts -nonewline $out $text
        close $out
    }
    puts [join $lines \n]
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set limits [file join $root signoff frontend.limits.toml]
    set full [file join $root signoff frontend.corners-full.toml]
    if {[lindex $argv 0] eq "corners" && [llength $argv] == 1} {
        # Process and temperature of every corner, for the drain runs
        if {[catch {
            foreach corner [logrex::sizing::all_corners $limits $full] {
                puts "[dict get $corner process] [format %g [dict get $corner temp]]"
            }
        } message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh sizing/frontend.tcl TABLES_FOLDER DRAIN_FOLDER | corners"
        exit 2
    }
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "logrex: sizing: PDK_ROOT is not set"
        exit 2
    }
    if {[catch {
        logrex::sizing::main {*}$argv $limits $full [file join $root signoff pending] [file join $env(PDK_ROOT) sky130A] [file join $root sizing]
    } failed]} {
        puts stderr $failed
        exit 1
    }
    exit $failed
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# signoff's faults check can't see the spacing cut (signoff/pending says
# why), so Magic's own DRC of the planted copy stands in for it
cd $root
set work [file join $root build test faults]
file delete -force $work

# Copy of layout/, with a patch or without
proc planted {label patch} {
    global root work
    set project [file join $work $label]
    file mkdir $project
    file copy [file join $root layout] [file join $project layout]
    if {$patch ne ""} {
        exec patch -s -p1 -d $project < [file join $root $patch]
    }
    return $project
}

# DRC faults of one cell, as {why count} pairs
proc drc_of {project name} {
    set out [file join $project drc.txt]
    run_magic tests/fault_drc.tcl [list LOGREX_PROJECT $project LOGREX_CELL $name LOGREX_OUT $out]
    return [split [string trim [read_file $out]] \n]
}

proc rules_of {faults} {
    set rules {}
    foreach fault $faults {
        if {[regexp {\(([^()]+)\)$} [lindex $fault 0] -> rule]} {
            lappend rules $rule
        } else {
            lappend rules [lindex $fault 0]
        }
    }
    return [lsort -unique $rules]
}

set clean [planted clean ""]
set cut [planted spacing_cut tests/faults/pair_spacing_cut.patch]

test fault_clean "the unplanted pair_interdigitated_m is DRC-clean" -body {
    drc_of $clean pair_interdigitated_m
} -result {}
test fault_spacing_cut "the spacing cut fails li.3 and nothing else" -body {
    rules_of [drc_of $cut pair_interdigitated_m]
} -result li.3
test fault_patch_garbled "a patch that does not apply fails" -body {
    set bad [file join $work garbled.patch]
    set out [open $bad w]
    puts $out "--- a/layout/match.tcl\n+++ b/layout/match.tcl\n@@ -1,1 +1,1 @@\n-no such line\n+other line"
    close $out
    planted garbled $bad
} -returnCodes error -match glob -result *

cleanupTests

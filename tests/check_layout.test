source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root layout paint.tcl]
source [file join $root layout sizes.tcl]

# COPIES OF BUILT CELLS
cd $root
set work build/test/check_layout
file delete -force $work
set ready 1
foreach name {nfet_array_s pfet_array_m ptap_ring_s ptap_ring_m nwell_ring_m
    res_high_po_array_s res_high_po_array_m res_high_po_array_l mim_array_s mim_array_m} {
    foreach extension {mag dict} {
        set ready [expr {$ready && [file isfile build/mag/$name.$extension]}]
    }
}

proc copy_cell {name folder {extensions {mag dict}}} {
    file mkdir $folder
    foreach extension $extensions {
        file copy build/mag/$name.$extension [file join $folder $name.$extension]
    }
}

proc box_units {box} {
    lmap value $box {logrex::paint::units $value}
}

proc ring_of {name} {
    set cell [read_file build/mag/$name.dict]
    set units {}
    foreach value [list [dict get $cell ring width] {*}[dict get $cell ring inner]] {
        lappend units [logrex::paint::units $value]
    }
    return $units
}

# status and lines of one run
proc check_layout {folder cells} {
    set status [catch {
        run_magic tools/check_layout.tcl [list LOGREX_MAG $folder LOGREX_CELLS $cells]
    } output]
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {check-layout:.*} $line found]} {
            lappend lines $found
        }
    }
    return [list $status $lines]
}

proc lines_of {run name} {
    set lines {}
    foreach line [lindex $run 1] {
        if {[string match "check-layout: $name: *" $line] || $line eq "check-layout: $name ok"} {
            lappend lines $line
        }
    }
    return $lines
}

# BROKEN COPIES
if {$ready} {
    set broken_cells {nfet_array_s ptap_ring_s ptap_ring_m nwell_ring_m res_high_po_array_m mim_array_m res_high_po_array_s}
    foreach name $broken_cells {
        copy_cell $name $work/broken
    }

    # dummy 1 to diffusion
    set dummy [lindex [dict get [read_file build/mag/nfet_array_s.dict] dummies] 0]
    set gate [box_units $dummy]

    # bottom side removed
    lassign [ring_of ptap_ring_s] width x1 y1 x2 y2
    set bottom [list [expr {$x1 - $width}] [expr {$y1 - $width}] [expr {$x2 + $width}] $y1]

    # gap of 0.3 um
    lassign [ring_of ptap_ring_m] width x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2}]
    set left_gap [list [expr {$x1 - $width}] $middle $x1 [expr {$middle + 60}]]

    # Cut 50 nm at 3.335 um, off the probe windows' grid: the window's
    # length is the smallest gap the check is sure to catch
    lassign [ring_of nwell_ring_m] width x1 y1 x2 y2
    set top_gap [list [expr {$x1 + 667}] $y2 [expr {$x1 + 677}] [expr {$y2 + $width}]]

    # body of resistor dummy 3
    set body [lindex [dict get [read_file build/mag/res_high_po_array_m.dict] dummies] 2]

    # plate of capacitor dummy 5
    set plate [lindex [dict get [read_file build/mag/mim_array_m.dict] dummies] 4]

    # gap of 0.3 um across the right side
    lassign [ring_of res_high_po_array_s] width x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2}]
    set right_gap [list $x2 $middle [expr {$x2 + $width}] [expr {$middle + 60}]]

    # cuts in Magic
    set out [open $work/edit.tcl w]
    puts $out {proc edit_cell {path layer area fill} {
        load $path
        units internal
        snap internal
        box values {*}$area
        erase $layer
        if {$fill ne ""} {paint $fill}
        save $path
    }}
    puts $out [list edit_cell $work/broken/nfet_array_s nfet $gate ndiff]
    puts $out [list edit_cell $work/broken/ptap_ring_s psd $bottom {}]
    puts $out [list edit_cell $work/broken/ptap_ring_m psd $left_gap {}]
    puts $out [list edit_cell $work/broken/nwell_ring_m nwell $top_gap {}]
    puts $out [list edit_cell $work/broken/res_high_po_array_m xhrpoly [box_units $body] {}]
    puts $out [list edit_cell $work/broken/mim_array_m mimcap,mimcc [box_units $plate] {}]
    puts $out [list edit_cell $work/broken/res_high_po_array_s psd $right_gap {}]
    puts $out "quit -noprompt"
    close $out
    run_magic $work/edit.tcl

    set broken [check_layout $work/broken $broken_cells]
}

# DICT CASES
set cases {}
foreach line [split [read_file tests/cases/check_layout.txt] \n] {
    if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
        lappend cases $line
    }
}
if {$ready} {
    file mkdir $work/dicts
    set cells {}
    foreach line $cases {
        lassign $line label type options text expected cell
        if {$cell eq ""} {
            set cell nfet_array_s
        }
        file copy build/mag/$cell.mag $work/dicts/$label.mag
        set out [open $work/dicts/$label.dict w]
        puts $out $text
        close $out
        lappend cells [list $label $type $options]
    }
    set dicts [check_layout $work/dicts $cells]
}

test cells_built "the cells copied here are built in build/mag" -body {set ready} -result 1

# CLEAN CELLS
test clean_array "clean nfet and pfet arrays pass" -setup {
    copy_cell nfet_array_s $work/clean
    copy_cell pfet_array_m $work/clean
} -body {
    check_layout $work/clean {nfet_array_s pfet_array_m}
} -result {0 {{check-layout: nfet_array_s ok} {check-layout: pfet_array_m ok} {check-layout: 2 checked, 0 failed}}}

test clean_ring "clean ptap and nwell rings pass" -setup {
    copy_cell ptap_ring_s $work/clean
    copy_cell nwell_ring_m $work/clean
} -body {
    check_layout $work/clean {ptap_ring_s nwell_ring_m}
} -result {0 {{check-layout: ptap_ring_s ok} {check-layout: nwell_ring_m ok} {check-layout: 2 checked, 0 failed}}}

test clean_resistor "clean resistor arrays of both models pass" -setup {
    copy_cell res_high_po_array_s $work/clean
    copy_cell res_high_po_array_m $work/clean
    copy_cell res_high_po_array_l $work/clean
} -body {
    check_layout $work/clean {res_high_po_array_s res_high_po_array_m res_high_po_array_l}
} -result {0 {{check-layout: res_high_po_array_s ok} {check-layout: res_high_po_array_m ok} {check-layout: res_high_po_array_l ok} {check-layout: 3 checked, 0 failed}}}

test clean_capacitor "clean MiM arrays with and without dummies pass" -setup {
    copy_cell mim_array_s $work/clean
    copy_cell mim_array_m $work/clean
} -body {
    check_layout $work/clean {mim_array_s mim_array_m}
} -result {0 {{check-layout: mim_array_s ok} {check-layout: mim_array_m ok} {check-layout: 2 checked, 0 failed}}}

# BROKEN LAYOUT
test broken_run "the run over broken cells fails" -body {
    list [lindex $broken 0] [lindex $broken 1 end]
} -result {1 {check-layout: 7 checked, 7 failed}}

test dummy_removed "a dummy's gate turned to diffusion is named" -body {
    lines_of $broken nfet_array_s
} -result [list "check-layout: nfet_array_s: dummy 1 at [join $dummy] um is missing"]

test ring_side_removed "a ring without its bottom side fails" -body {
    lines_of $broken ptap_ring_s
} -result {{check-layout: ptap_ring_s: ring side bottom of psd is broken or missing}}

test ring_gap "a 0.3 um gap across a ring side fails" -body {
    lines_of $broken ptap_ring_m
} -result {{check-layout: ptap_ring_m: ring side left of psd is broken or missing}}

test ring_gap_window "a 50 nm gap off the probe windows' grid fails" -body {
    lines_of $broken nwell_ring_m
} -result {{check-layout: nwell_ring_m: ring side top of nwell is broken or missing}}

test resistor_dummy_removed "a resistor dummy without its body is named" -body {
    lines_of $broken res_high_po_array_m
} -result [list "check-layout: res_high_po_array_m: dummy 3 at [join $body] um is missing"]

test capacitor_dummy_removed "a MiM dummy without its plate is named" -body {
    lines_of $broken mim_array_m
} -result [list "check-layout: mim_array_m: dummy 5 at [join $plate] um is missing"]

test resistor_ring_gap "a 0.3 um gap across a resistor's ring fails" -body {
    lines_of $broken res_high_po_array_s
} -result {{check-layout: res_high_po_array_s: ring side right of psd is broken or missing}}

# MISSING FILES
test missing_mag "a cell without its .mag fails" -setup {
    copy_cell nfet_array_s $work/files dict
} -body {
    check_layout $work/files {nfet_array_s}
} -result [list 1 [list "check-layout: nfet_array_s: $work/files/nfet_array_s.mag is missing" \
    "check-layout: 1 checked, 1 failed"]]

test missing_dict "a cell without its .dict fails" -setup {
    copy_cell ptap_ring_s $work/files mag
} -body {
    check_layout $work/files {ptap_ring_s}
} -result [list 1 [list "check-layout: ptap_ring_s: $work/files/ptap_ring_s.dict is missing" \
    "check-layout: 1 checked, 1 failed"]]

test default_cells "every cell of sizes.tcl is checked by default" -setup {
    file mkdir $work/empty
} -body {
    lindex [run_magic tools/check_layout.tcl [list LOGREX_MAG $work/empty]] end
} -returnCodes error -match glob -result "*check-layout: [llength [logrex::sizes::list_cells]] checked, [llength [logrex::sizes::list_cells]] failed*"

test no_cells "an empty cell list fails" -body {
    check_layout $work/empty {}
} -result {1 {{check-layout: no cells to check}}}

test built_cells "every built cell passes" -body {
    lindex [check_layout build/mag [lmap entry [logrex::sizes::list_cells] {lindex $entry 0}]] 0
} -result 0

# DICTS, POLICY AND TYPES
test dicts_run "the run over the dict cases fails on every one" -body {
    list [lindex $dicts 0] [lindex $dicts 1 end]
} -result [list 1 "check-layout: [llength $cases] checked, [llength $cases] failed"]

foreach line $cases {
    lassign $line label type options text expected
    test $label "[string trim "$type $options"] with dict '$text' fails" -body {
        lines_of $dicts $label
    } -result [list "check-layout: $label: $expected"]
}

cleanupTests

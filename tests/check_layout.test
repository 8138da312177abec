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

# FRONT END COPIES
set parts {}
set frontend_ready [expr {[file isfile build/mag/frontend.mag] && [file isfile build/mag/frontend.dict]}]
if {$frontend_ready && [catch {dict get [read_file build/mag/frontend.dict] cells} parts]} {
    set frontend_ready 0
}
foreach cell [lsort -unique [lmap part $parts {dict get $part cell}]] {
    foreach extension {mag dict} {
        set frontend_ready [expr {$frontend_ready && [file isfile build/mag/$cell.$extension]}]
    }
}

proc copy_frontend {folder} {
    global parts
    foreach cell [lsort -unique [lmap part $parts {dict get $part cell}]] {
        copy_cell $cell $folder
    }
    copy_cell frontend $folder
}

proc part_of {instance} {
    global parts
    foreach part $parts {
        if {[dict get $part instance] eq $instance} {
            return $part
        }
    }
    error "no part $instance"
}

proc write_text {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc write_top {folder name mag dict} {
    write_text [file join $folder $name.mag] $mag
    write_text [file join $folder $name.dict] $dict
}

proc without_use {text instance} {
    set lines {}
    set skip 0
    foreach line [split $text \n] {
        if {[regexp {^use \S+ +(\S+)} $line -> name] && $name eq $instance} {
            set skip 1
        }
        if {!$skip} {
            lappend lines $line
        } elseif {[string match "box *" $line]} {
            set skip 0
        }
    }
    return [join $lines \n]
}

proc without_part {text instance} {
    set kept {}
    foreach part [dict get $text cells] {
        if {[dict get $part instance] ne $instance} {
            lappend kept $part
        }
    }
    return [list name frontend cells $kept]
}

proc input_band_renamed {text} {
    set cells {}
    foreach part [dict get $text cells] {
        if {[dict get $part band] eq "input"} {
            dict set part band entry
        }
        lappend cells $part
    }
    return [list name frontend cells $cells]
}

# an instance moved by dx units in the .mag
proc moved {text instance dx} {
    set lines {}
    set current ""
    foreach line [split $text \n] {
        regexp {^use \S+ +(\S+)} $line -> current
        if {$current eq $instance && [regexp {^transform (\S+ \S+) (\S+) (.*)$} $line -> turn x rest]} {
            set line "transform $turn [expr {$x + $dx}] $rest"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The same placements at magscale 1 4
proc doubled {text} {
    set lines {}
    foreach line [split $text \n] {
        if {$line eq "magscale 1 2"} {
            set line "magscale 1 4"
        } elseif {[regexp {^transform (\S+ \S+) (\S+) (\S+ \S+) (\S+)$} $line -> turn x other y]} {
            set line "transform $turn [expr {2 * $x}] $other [expr {2 * $y}]"
        } elseif {[regexp {^box (.*)$} $line -> numbers]} {
            set line "box [lmap value $numbers {expr {2 * $value}}]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Shift in units that puts the part's left edge on the opening's
proc to_opening {instance ring} {
    lassign [ring_of [dict get [part_of $ring] cell]] width
    set part_x [logrex::paint::units [lindex [dict get [part_of $instance] box] 0]]
    set ring_x [logrex::paint::units [lindex [dict get [part_of $ring] box] 0]]
    return [expr {$ring_x + $width - $part_x}]
}

proc pfets_of {band} {
    global parts
    set names {}
    foreach part $parts {
        set options [dict get $part options]
        set polarity [expr {[dict exists $options -polarity] ? [dict get $options -polarity] : ""}]
        if {[dict get $part band] eq $band && ([dict get $part type] eq "pfet_array" || $polarity eq "p")} {
            lappend names [dict get $part instance]
        }
    }
    return $names
}

proc input_parts {} {
    global parts
    set names {}
    foreach part $parts {
        if {[dict get $part band] eq "input" && [regexp {^(Mamp|Msink)_} [dict get $part instance]]} {
            lappend names [dict get $part instance]
        }
    }
    return $names
}

proc outside {top names kind} {
    lmap name $names {string cat "check-layout: $top: $name is outside every $kind ring"}
}

# TOP CELLS OF CLEAN CELLS
# The cells are checked once for all of them
if {$frontend_ready} {
    set folder $work/frontend/clean
    copy_frontend $folder
    set mag [read_file build/mag/frontend.mag]
    set dict [read_file build/mag/frontend.dict]
    set sink_shift [to_opening Msink_p_1 ring_input]
    set pfet_shift [to_opening Mfixed_p_1 ring_outputs]
    write_top $folder without_input_ring [without_use $mag ring_input] $dict
    write_top $folder without_source_ring [without_use $mag ring_sources] $dict
    write_top $folder input_band_unringed [without_use $mag ring_input] [without_part $dict ring_input]
    write_top $folder ring_not_listed $mag [without_part $dict ring_input]
    write_top $folder sink_at_opening [moved $mag Msink_p_1 $sink_shift] $dict
    write_top $folder sink_past_opening [moved $mag Msink_p_1 [expr {$sink_shift - 1}]] $dict
    write_top $folder pfet_at_opening [moved $mag Mfixed_p_1 $pfet_shift] $dict
    write_top $folder pfet_past_opening [moved $mag Mfixed_p_1 [expr {$pfet_shift - 1}]] $dict
    write_top $folder finer_scale [doubled $mag] $dict
    write_top $folder input_band_renamed $mag [input_band_renamed $dict]
    set tops [check_layout $folder {frontend {without_input_ring frontend} {without_source_ring frontend}
        {input_band_unringed frontend} {ring_not_listed frontend} {sink_at_opening frontend}
        {sink_past_opening frontend} {pfet_at_opening frontend} {pfet_past_opening frontend}
        {finer_scale frontend} {input_band_renamed frontend}}]
}

# BROKEN FRONT END CELLS
set pair_dummy {}
if {$frontend_ready} {
    set folder $work/frontend/broken
    copy_frontend $folder

    # dummy 1 of the input pair to diffusion
    set pair_dummy [lindex [dict get [read_file build/mag/frontend_Mamp_p_1.dict] dummies] 0]

    # steering pair without dummies
    set steer [read_file build/mag/frontend_Msteer_x_p_1.dict]
    dict set steer dummies {}
    write_text $folder/frontend_Msteer_x_p_1.dict $steer

    # sources ring without its dict
    file delete $folder/frontend_ring_sources.dict

    # gap of 0.3 um across the input ring's left side
    lassign [ring_of frontend_ring_input] width x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2}]
    set input_gap [list [expr {$x1 - $width}] $middle $x1 [expr {$middle + 60}]]

    set out [open $work/frontend/edit.tcl w]
    puts $out {proc edit_cell {path layer area fill} {
        load $path
        units internal
        snap internal
        box values {*}$area
        erase $layer
        if {$fill ne ""} {paint $fill}
        save $path
    }}
    puts $out [list edit_cell $folder/frontend_Mamp_p_1 nfet [box_units $pair_dummy] ndiff]
    puts $out [list edit_cell $folder/frontend_ring_input psd $input_gap {}]
    puts $out "quit -noprompt"
    close $out
    run_magic $work/frontend/edit.tcl
    set broken_frontend [check_layout $folder frontend]
}

# MISSING AND GARBLED FRONT END FILES
set frontend_cases {}
foreach line [split [read_file tests/cases/check_frontend.txt] \n] {
    if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
        lappend frontend_cases $line
    }
}
if {$frontend_ready} {
    set folder $work/frontend/files
    file mkdir $folder
    set mag [read_file build/mag/frontend.mag]
    set dict [read_file build/mag/frontend.dict]
    set names {frontend_without_dict frontend_without_mag}
    write_text $folder/frontend_without_dict.mag $mag
    write_text $folder/frontend_without_mag.dict $dict
    foreach line $frontend_cases {
        lassign $line label file text
        if {$file eq "dict"} {
            write_top $folder $label $mag $text
        } else {
            write_top $folder $label $text $dict
        }
        lappend names $label
    }
    set files [check_layout $folder [lmap name $names {list $name frontend}]]

    # default list
    file mkdir $work/frontend/dict_only
    write_text $work/frontend/dict_only/frontend.dict $dict
}

test frontend_built "the front end and each of its cells are built in build/mag" -body {
    set frontend_ready
} -result 1

# CLEAN FRONT END
test clean_frontend "the built front end passes" -body {
    lines_of $tops frontend
} -result {{check-layout: frontend ok}}

test frontend_tops_run "the run over the front end's variants fails on seven" -body {
    list [lindex $tops 0] [lindex $tops 1 end]
} -result {1 {check-layout: 11 checked, 7 failed}}

# INPUT RING
test input_ring_removed "an input ring left out of the layout leaves the pairs and sinks outside" -body {
    lines_of $tops without_input_ring
} -result [list "check-layout: without_input_ring: ring_input is in without_input_ring.dict but not in the layout" \
    {*}[outside without_input_ring [input_parts] p-tap]]

test input_band_unringed "an input band built without its ring names each pair and sink" -body {
    lines_of $tops input_band_unringed
} -result [outside input_band_unringed [input_parts] p-tap]

test input_parts_named "the input parts are the pairs and sinks of both halves" -body {
    input_parts
} -result {Mamp_p_1 Mamp_n_1 Msink_p_1 Msink_n_1}

test input_band_renamed "a dict without an input band fails" -body {
    lines_of $tops input_band_renamed
} -result {{check-layout: input_band_renamed: input_band_renamed.dict has no input pair or sink (band input, Mamp_* or Msink_*)}}

test ring_not_listed "a ring the dict leaves out has no role" -body {
    lines_of $tops ring_not_listed
} -result [list "check-layout: ring_not_listed: ring_input is in the layout but not in ring_not_listed.dict" \
    {*}[outside ring_not_listed [input_parts] p-tap]]

test sink_at_opening "a sink with its edge on the ring's opening passes" -body {
    lines_of $tops sink_at_opening
} -result {{check-layout: sink_at_opening ok}}

test sink_past_opening "a sink 5 nm past the ring's opening fails" -body {
    lines_of $tops sink_past_opening
} -result [outside sink_past_opening Msink_p_1 p-tap]

test finer_scale "a layout written at magscale 1 4 reads the same" -body {
    lines_of $tops finer_scale
} -result {{check-layout: finer_scale ok}}

# N-WELL RINGS
test well_ring_removed "a well ring left out leaves each pfet of its band outside" -body {
    lines_of $tops without_source_ring
} -result [list "check-layout: without_source_ring: ring_sources is in without_source_ring.dict but not in the layout" \
    {*}[outside without_source_ring [pfets_of sources] n-well]]

test source_pfets_named "the sources band's pfets include the steering pair and the arrays" -body {
    expr {"Msteer_x_p_1" in [pfets_of sources] && [llength [pfets_of sources]] > 10}
} -result 1

test pfet_at_opening "a pfet with its edge on the well ring's opening passes" -body {
    lines_of $tops pfet_at_opening
} -result {{check-layout: pfet_at_opening ok}}

test pfet_past_opening "a pfet 5 nm past the well ring's opening fails" -body {
    lines_of $tops pfet_past_opening
} -result [outside pfet_past_opening Mfixed_p_1 n-well]

# BROKEN FRONT END CELLS
test broken_frontend_run "the front end with broken cells fails with one line for each fault" -body {
    list [lindex $broken_frontend 0] [llength [lines_of $broken_frontend frontend]] [lindex $broken_frontend 1 end]
} -result [list 1 [expr {4 + [llength [input_parts]] + [llength [pfets_of sources]]}] {check-layout: 1 checked, 1 failed}]

test frontend_dummy_erased "an input pair's dummy turned to diffusion is named" -body {
    lsearch -all -inline [lines_of $broken_frontend frontend] "*: frontend_Mamp_p_1: *"
} -result [list "check-layout: frontend: frontend_Mamp_p_1: dummy 1 at [join $pair_dummy] um is missing"]

test frontend_dict_without_dummies "a pair whose dict has no dummies fails" -body {
    lsearch -all -inline [lines_of $broken_frontend frontend] "*: frontend_Msteer_x_p_1: *"
} -result {{check-layout: frontend: frontend_Msteer_x_p_1: pair_interdigitated needs at least 2 dummies, its dict has 0}}

test input_ring_gap "a 0.3 um gap in the input ring fails it and every part it holds" -body {
    lsearch -all -inline [lines_of $broken_frontend frontend] "*ring_input*"
} -result [list "check-layout: frontend: frontend_ring_input: ring side left of psd is broken or missing" \
    {*}[lmap name [input_parts] {string cat "check-layout: frontend: $name lies in ring_input, whose p-tap ring failed its check"}]]

test well_ring_dict_missing "a well ring without its dict fails it and every pfet it holds" -body {
    lsearch -all -inline [lines_of $broken_frontend frontend] "*ring_sources*"
} -result [list "check-layout: frontend: frontend_ring_sources: $work/frontend/broken/frontend_ring_sources.dict is missing" \
    {*}[lmap name [pfets_of sources] {string cat "check-layout: frontend: $name lies in ring_sources, whose n-well ring failed its check"}]]

# MISSING AND GARBLED FRONT END FILES
test frontend_files_run "the run over missing and garbled front ends fails on every one" -body {
    list [lindex $files 0] [lindex $files 1 end]
} -result [list 1 "check-layout: [expr {[llength $frontend_cases] + 2}] checked, [expr {[llength $frontend_cases] + 2}] failed"]

test frontend_without_dict "a front end without its dict fails" -body {
    lines_of $files frontend_without_dict
} -result [list "check-layout: frontend_without_dict: $work/frontend/files/frontend_without_dict.dict is missing"]

test frontend_without_mag "a front end without its .mag fails" -body {
    lines_of $files frontend_without_mag
} -result [list "check-layout: frontend_without_mag: $work/frontend/files/frontend_without_mag.mag is missing"]

foreach line $frontend_cases {
    lassign $line label file text expected
    test $label "a front end with $file '[string map {\n { / }} $text]' fails" -body {
        lines_of $files $label
    } -result [list "check-layout: $label: $expected"]
}

test default_frontend "the default list takes the front end once its dict is there" -body {
    lindex [run_magic tools/check_layout.tcl [list LOGREX_MAG $work/frontend/dict_only]] end
} -returnCodes error -match glob -result [string cat "*check-layout: frontend: $work/frontend/dict_only/frontend.mag is missing*" \
    "check-layout: [expr {[llength [logrex::sizes::list_cells]] + 1}] checked, [expr {[llength [logrex::sizes::list_cells]] + 1}] failed*"]

cleanupTests

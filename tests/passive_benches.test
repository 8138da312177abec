source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root layout sizes.tcl]

# Bench deck and its includes
proc bench_text {deck {include keep}} {
    global root
    set text [string map [list \$ROOT $root] [read_file [file join $root netlist bench $deck]]]
    if {$include eq "drop"} {
        regsub -all -line {^\.include .*$} $text "" text
    } elseif {$include eq "missing"} {
        regsub -all -line {^\.include .*$} $text ".include [file join $root build nothing.spice]" text
    }
    return $text
}

# Cells replaced by plain elements
proc replace_cells {text element values} {
    dict for {name value} $values {
        regsub -line "^X$name (\\S+) (\\S+) .*$" $text "$element$name \\1 \\2 $value" text
    }
    return $text
}

# Kit library and cell schematics
proc kit_text {text {netlists {}}} {
    global root env
    set lines [list ".lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt"]
    set cells {}
    foreach {-> cell} [regexp -all -inline -line {^X\S+ .* (\S+)$} $text] {
        if {![string match *_schematic $cell]} {
            lappend cells $cell
        }
    }
    foreach cell [lsort -unique $cells] {
        if {[dict exists $netlists $cell]} {
            lappend lines [dict get $netlists $cell]
        } else {
            lappend lines ".include [file join $root build netlist $cell.spice]"
        }
    }
    regsub {\n} $text "\n[join $lines \n]\n" text
    return $text
}

# Batch run in the background
proc start_deck {name text} {
    global root
    start_ngspice [file join $root build test passive_benches] $name $text
}

# Its figures once it ends
proc deck_figures {run figures} {
    bench_figures [ngspice_output $run] $figures
}

proc run_deck {name text figures} {
    deck_figures [start_deck $name $text] $figures
}

# Res bench on resistors
proc run_res {values {include drop}} {
    set values [dict merge {
        high 10000 high_schematic 10000 xhigh 100000 xhigh_schematic 100000 upper 9000 lower 1000
    } $values]
    set text [replace_cells [bench_text res_value.spice $include] R $values]
    run_deck res $text {r_high_error_pct r_xhigh_error_pct divider_error_pct}
}

# Mim bench on capacitors
proc run_mim {values {include drop}} {
    set values [dict merge {cap 300e-15 cap_schematic 300e-15} $values]
    set text [replace_cells [bench_text mim_value.spice $include] C $values]
    run_deck mim $text capacitance_error_pct
}

proc size {type size option} {
    dict get $logrex::sizes::cells $type $size -$option
}

# THE BENCHES' ARITHMETIC
test res_high_above "an array 1% above its schematic reads 1%" -body {
    near [dict get [run_res {high 10100}] r_high_error_pct] 1.0
} -result 1
test res_high_below "an array 1% below its schematic reads 1%, not -1%" -body {
    near [dict get [run_res {high 9900}] r_high_error_pct] 1.0
} -result 1
test res_high_ohm "r_high reads the array's resistance in ohm" -body {
    near [dict get [run_res {high 10100}] r_high] 10100
} -result 1
test res_xhigh_above "an xhigh_po array 1% above its schematic reads 1%" -body {
    near [dict get [run_res {xhigh 101000}] r_xhigh_error_pct] 1.0
} -result 1
test res_xhigh_below "an xhigh_po array 1% below its schematic reads 1%, not -1%" -body {
    near [dict get [run_res {xhigh 99000}] r_xhigh_error_pct] 1.0
} -result 1
test res_past_limit "a 1.05% difference reads past the 1% limit" -body {
    set figures [run_res {high 10105 xhigh 101050}]
    list [expr {[dict get $figures r_high_error_pct] > 1}] [expr {[dict get $figures r_xhigh_error_pct] > 1}]
} -result {1 1}
test res_divider_high "a divider ratio of 9.045 reads 0.5%" -body {
    near [dict get [run_res {upper 9045}] divider_error_pct] 0.5
} -result 1
test res_divider_low "a divider ratio of 8.955 reads 0.5%" -body {
    near [dict get [run_res {upper 8955}] divider_error_pct] 0.5
} -result 1
test res_divider_past_limit "a divider ratio 0.55% off reads past the 0.5% limit" -body {
    expr {[dict get [run_res {upper 9049.5}] divider_error_pct] > 0.5}
} -result 1
test res_missing_include "a missing cell include prints no figure" -body {
    run_res {} missing
} -returnCodes error -match glob -result {the bench printed no r_high_error_pct*}

test mim_above "a capacitor 5% above its schematic reads 5%" -body {
    near [dict get [run_mim {cap 315e-15}] capacitance_error_pct] 5.0
} -result 1
test mim_below "a capacitor 5% below its schematic reads 5%, not -5%" -body {
    near [dict get [run_mim {cap 285e-15}] capacitance_error_pct] 5.0
} -result 1
test mim_farad "capacitance reads the cell's capacitance in F, not its schematic's" -body {
    near [dict get [run_mim {cap 315e-15}] capacitance] 315e-15
} -result 1
test mim_past_limit "a 5.2% difference reads past the 5% limit" -body {
    expr {[dict get [run_mim {cap 315.6e-15}] capacitance_error_pct] > 5}
} -result 1
test mim_missing_include "a missing cell include prints no figure" -body {
    run_mim {} missing
} -returnCodes error -match glob -result {the bench printed no capacitance_error_pct*}

# HAND CALCULATIONS FROM THE KIT
# The continuous models under libs.tech/combined, which signoff simulates,
# with their nominal sheet resistance and capacitance per area
proc segments {size} {
    expr {double([size res_high_po_array $size series]) / [size res_high_po_array $size parallel]}
}

# res_high_po: 325 ohm/sq over l + 0.247, one head of 345.83 ohm/sq
set width [expr {[size res_high_po_array m w] - 0.001}]
set body [expr {325.0 * ([size res_high_po_array m l] + 0.247) / $width}]
set high_hand [expr {[segments m] * ($body + 345.8312 / ($width + 0.1558))}]

# res_xhigh_po: 2000 ohm/sq over l - 0.0592, two heads
set width [expr {[size res_high_po_array l w] - 0.056}]
set body [expr {2000.0 * ([size res_high_po_array l l] - 0.0592) / $width}]
set xhigh_hand [expr {[segments l] * ($body + 2 * 188.2 / ($width + 1.41))}]

set ratio_hand [expr {[segments m] / [segments s]}]

# cap_mim_m3_1: 2 fF/um2 over each side grown by 0.15 um
set units [expr {[size mim_array m fingers] * [size mim_array m multiplier]}]
set capacitance_hand [expr {$units * 2e-15
    * ([size mim_array m w] + 0.15) * ([size mim_array m l] + 0.15)}]

# Kit runs side by side
set res_run [start_deck res_kit [kit_text [bench_text res_value.spice]]]
set mim_run [start_deck mim_kit [kit_text [bench_text mim_value.spice]]]

# Segment terminal and body swapped
set netlist [read_file [file join $root build netlist res_high_po_array_m.spice]]
regsub -all -line {^(XR\d+ \S+) (\S+) (\S+) } $netlist {\1 \3 \2 } swapped
set swapped_run [start_deck res_swapped [kit_text [bench_text res_value.spice] [dict create res_high_po_array_m $swapped]]]

set res_kit [deck_figures $res_run {r_high r_xhigh divider_ratio}]
set mim_kit [deck_figures $mim_run capacitance]
set swapped_kit [deck_figures $swapped_run r_high]

foreach {name value} [list r_high_hand $high_hand r_high_kit [dict get $res_kit r_high] \
        r_xhigh_hand $xhigh_hand r_xhigh_kit [dict get $res_kit r_xhigh] \
        capacitance_hand $capacitance_hand capacitance_kit [dict get $mim_kit capacitance]] {
    puts "$name = $value"
}

test kit_high "r_high on the kit's models is within 2% of the hand value from its model" -body {
    within [dict get $res_kit r_high] $high_hand 0.02
} -result 1
test kit_xhigh "r_xhigh on the kit's models is within 2% of the hand value from its model" -body {
    within [dict get $res_kit r_xhigh] $xhigh_hand 0.02
} -result 1
test kit_divider "the divider on the kit's models reads within 2% of 18 segments over 2" -body {
    within [dict get $res_kit divider_ratio] $ratio_hand 0.02
} -result 1
test kit_capacitance "capacitance on the kit's models is within 2% of four units' grown area" -body {
    within [dict get $mim_kit capacitance] $capacitance_hand 0.02
} -result 1
test kit_swapped "segments with terminal and body swapped read far from the hand value" -body {
    within [dict get $swapped_kit r_high] $high_hand 0.02
} -result 0

cleanupTests

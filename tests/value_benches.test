source [file join [file dirname [file normalize [info script]]] common.tcl]

# Bench deck without cell includes
proc bench_text {deck include} {
    global root
    set text [read_file [file join $root netlist bench $deck]]
    set text [string map [list \$ROOT $root {{vdd}} 1.8] $text]
    if {$include eq "drop"} {
        regsub -all -line {^\.include .*$} $text ".include [file join $root build nothing.spice]" text
    } else {
        regsub -all -line {^\.include .*$} $text "" text
    }
    return $text
}

# Batch run and its figures
proc run_deck {name text figure} {
    global root
    bench_figures [run_ngspice [file join $root build test value_benches] $name $text] $figure
}

# Mirror bench on resistors
proc run_mirror {input output {include keep}} {
    set text [bench_text mirror_ratio.spice $include]
    regsub -line {^Xmirror .*$} $text "Rinput in 0 $input\nRoutput out 0 $output" text
    run_deck mirror $text ratio_error_pct
}

# Pair bench on resistors
proc run_pair {interdigitated_a interdigitated_b centroid_a centroid_b {include keep}} {
    set text [bench_text pair_offset.spice $include]
    regsub -line {^Xinterdigitated .*$} $text \
        "Rinterdigitated_a interdigitated_a 0 $interdigitated_a\nRinterdigitated_b interdigitated_b 0 $interdigitated_b" text
    regsub -line {^Xcentroid .*$} $text \
        "Rcentroid_a centroid_a 0 $centroid_a\nRcentroid_b centroid_b 0 $centroid_b" text
    run_deck pair $text offset_interdigitated
}

test mirror_low "a ratio of 3.92 reads 2% off and -2% deviation" -body {
    set figures [run_mirror 39200 10000]
    list [near [dict get $figures ratio_error_pct] 2.0] [near [dict get $figures ratio_deviation_pct] -2.0]
} -result {1 1}
test mirror_high "a ratio of 4.08 reads 2% off and +2% deviation" -body {
    set figures [run_mirror 40800 10000]
    list [near [dict get $figures ratio_error_pct] 2.0] [near [dict get $figures ratio_deviation_pct] 2.0]
} -result {1 1}
test mirror_past_limit "a ratio 2.1% low reads past the 2% limit" -body {
    expr {[dict get [run_mirror 39160 10000] ratio_error_pct] > 2}
} -result 1
test mirror_missing_include "a missing cell include prints no figure" -body {
    run_mirror 40000 10000 drop
} -returnCodes error -match glob -result {the bench printed no ratio_error_pct*}

test pair_a_higher "RA above RB reads a positive offset of I (RA - RB)" -body {
    set figures [run_pair 10100 10000 10250 10000]
    list [near [dict get $figures offset_interdigitated] 1e-3] [near [dict get $figures offset_common_centroid] 2.5e-3]
} -result {1 1}
test pair_b_higher "RA below RB reads a negative offset of I (RA - RB)" -body {
    set figures [run_pair 10000 10100 10000 10250]
    list [near [dict get $figures offset_interdigitated] -1e-3] [near [dict get $figures offset_common_centroid] -2.5e-3]
} -result {1 1}
test pair_missing_include "a missing cell include prints no figure" -body {
    run_pair 10000 10000 10000 10000 drop
} -returnCodes error -match glob -result {the bench printed no offset_interdigitated*}

cleanupTests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root sizing frontend.tcl]
package require csv

# Values of the schematic at one corner from signoff's values.csv, keyed
# by row and place such as "bandwidth" "tt cs=2p"
proc schematic_values {path} {
    if {![file readable $path]} {
        error "logrex: predictions: no values file $path, make signoff writes it"
    }
    set lines [split [string trim [read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "logrex: predictions: $path starts with '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "logrex: predictions: $path has an unparsed line: $line"
        }
        lassign $fields row where value unit netlist
        if {$netlist eq "schematic"} {
            dict set values $row $where $value
        }
    }
    return $values
}

proc schematic_value {values row where} {
    if {![dict exists $values $row $where]} {
        error "logrex: predictions: the schematic has no $row at $where"
    }
    dict get $values $row $where
}

# Within a factor, in either direction
proc factor {a b limit} {
    expr {$a > 0 && $b > 0 && max($a / $b, $b / $a) <= $limit}
}

set scratch [file join $root build test predictions]
file mkdir $scratch

test predictions-values-1.1 {a values file with a garbled line fails} -body {
    schematic_values [write_file garbled.csv "row,where,value,unit,netlist\nnoise,tt,1e-7,A,schematic\nnoise,ss_hot,none,A,schematic\n"]
} -returnCodes error -match glob -result {*has an unparsed line: noise,ss_hot,none,A,schematic}

test predictions-values-1.2 {a missing values file fails} -body {
    schematic_values [file join $scratch nothing.csv]
} -returnCodes error -match glob -result {logrex: predictions: no values file *}

test predictions-values-1.3 {a row missing from the values fails} -body {
    schematic_value [dict create noise [dict create tt 1e-7]] noise ss_hot
} -returnCodes error -result {logrex: predictions: the schematic has no noise at ss_hot}

test predictions-factor-1.1 {the factor check holds a ratio of 2 and fails past it either way} -body {
    list [factor 2.0 1.0 2] [factor 1.0 2.0 2] [factor 2.01 1.0 2] [factor 1.0 2.01 2] [factor -1 1 2]
} -result {1 1 0 0 0}

# The sizing model against the schematic at tt
set limits [logrex::sizing::read_limits [file join $root signoff frontend.limits.toml]]
set tt [lindex [dict get $limits corners] 0]
set kit [file join $env(PDK_ROOT) sky130A]
set sizes [logrex::sizing::read_sizes [file join $root sizing frontend_sizes.spice]]
set tables [logrex::sizing::read_tables [file join $root build gmid]]
set prediction [logrex::sizing::evaluate $sizes $tables \
    [logrex::sizing::read_drain_tables [file join $root build drain] [list $tt]] \
    $kit $tt [logrex::sizing::kit_mismatch $kit] 0]
set values [schematic_values [file join $root build signoff frontend-schematic spec values.csv]]

test predictions-schematic-1.1 {bandwidth at C_s 1 and 2 pF and noise agree with .ac and .noise at tt within a factor of 2} -body {
    set result {}
    foreach cs {1p 2p} {
        set model [dict get $prediction ac $cs amplifier bandwidth]
        set schematic [schematic_value $values bandwidth "tt cs=$cs"]
        puts "predictions: bandwidth at C_s $cs model [format %.4g $model] Hz, schematic $schematic Hz"
        lappend result [factor $model $schematic 2]
    }
    set model [dict get $prediction noise total]
    set schematic [schematic_value $values noise tt]
    puts "predictions: noise model [format %.4g $model] A, schematic $schematic A"
    lappend result [factor $model $schematic 2]
} -result {1 1 1}

test predictions-schematic-1.2 {gain in both modes within 3% and supply current in both modes within 5% at tt} -body {
    set result {}
    foreach {row key model} [list \
            gain "tt cs=2p" [dict get $prediction ac 2p amplifier gain] \
            gain_bypass "tt cs=2p" [dict get $prediction ac 2p bypass gain] \
            supply_current "tt mode=0" [dict get $prediction totals amplifier] \
            supply_current "tt mode=1" [dict get $prediction totals bypass]] {
        set schematic [schematic_value $values $row $key]
        puts "predictions: $row at $key model [format %.4g $model], schematic $schematic"
        lappend result [factor $model $schematic [expr {$row eq "supply_current" ? 1.05 : 1.03}]]
    }
    set result
} -result {1 1 1 1}

# The amplifier-mode model clips hard at the load's saturation edge, where
# the schematic only starts to compress, so it reads low
test predictions-schematic-1.3 {the one-way inputs at 1% THD in bypass and amplifier mode within a factor of 1.5 at tt} -body {
    set points [logrex::sizing::operating_points $sizes $tables [dict get $prediction bias] tt]
    set distortion [logrex::sizing::distortion $sizes $tables $points $prediction]
    set result {}
    foreach {row key} {thd_input_unipolar thd_unipolar thd_amplifier thd_amplifier} {
        set model [dict get $distortion $key value]
        set schematic [schematic_value $values $row tt]
        puts "predictions: $row model [format %.4g $model] A, schematic $schematic A"
        lappend result [expr {[dict get $distortion $key bound] eq "none" && [factor $model $schematic 1.5]}]
    }
    set result
} -result {1 1}

# The schematic's .op deck at tt with its .control replaced by one that
# prints the servo node and the p side's output device current in a mode
proc operating_deck {mode} {
    set text [bench_deck tb_op]
    set control [join [list .control "set num_threads=1" "alterparam mode=$mode" reset op \
        "let servo = v(x1.servo)" "let output = @m.x1.xmout_p.msky130_fd_pr__nfet_01v8\[id\]" \
        {echo servo = $&servo} {echo output = $&output} .endc] \n]
    # regsub reads & in the replacement as the match
    if {![regsub -lineanchor {^\.control\s.*?^\.endc} $text [string map {& \\&} $control] text]} {
        error "logrex: predictions: the .op deck has no .control block"
    }
    return $text
}

test predictions-operating-1.1 {a deck without its .control block fails} -body {
    rename bench_deck saved_bench_deck
    proc bench_deck {bench} {return "* no control\n.end\n"}
    set status [catch {operating_deck 0} message]
    rename bench_deck {}
    rename saved_bench_deck bench_deck
    list $status $message
} -result {1 {logrex: predictions: the .op deck has no .control block}}

# The servo moves the x and output sources together in both modes, so its
# node lies at about the same voltage in each; the output device carries
# T0/2 - X in bypass, a small difference of large currents
test predictions-operating-1.2 {the servo node in each mode within 15 mV and the output device's current in bypass within 10% at tt} -body {
    set runs {}
    foreach mode {0 1} {
        lappend runs [start_ngspice [file join $root build run predictions_operating_$mode] operating [operating_deck $mode]]
    }
    set figures [lmap run $runs {bench_figures [ngspice_output $run] {servo output}}]
    set bias [dict get $prediction bias]
    set result {}
    foreach mode {amplifier bypass} figure $figures {
        set model [dict get $bias $mode vservo]
        puts "predictions: servo node in $mode mode model [format %.4f $model] V, schematic [dict get $figure servo] V"
        lappend result [expr {abs($model - [dict get $figure servo]) < 0.015}]
    }
    set model [dict get $bias bypass ioutput]
    set schematic [dict get [lindex $figures 1] output]
    puts "predictions: output device in bypass model [format %.4g $model] A, schematic $schematic A"
    lappend result [within $model $schematic 0.10]
} -result {1 1 1}

cleanupTests

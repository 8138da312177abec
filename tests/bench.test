source [file join [file dirname [file normalize [info script]]] common.tcl]

# The current bench's own arithmetic, with resistors in place of the arrays
proc run_bench {array schematic {include keep}} {
    global root
    set text [read_file [file join $root netlist bench nfet_array_current.spice]]
    set text [string map [list \$ROOT $root {{vdd/2}} 0.9] $text]
    regsub -line {^Xarray .*$} $text "Rarray d 0 $array" text
    regsub -line {^Xschematic .*$} $text "Rschematic r 0 $schematic" text
    if {$include eq "drop"} {
        regsub -line {^\.include .*$} $text ".include [file join $root build nothing.spice]" text
    } else {
        regsub -line {^\.include .*$} $text "" text
    }
    set folder [file join $root build test bench]
    file mkdir $folder
    set deck [file join $folder deck.spice]
    set out [open $deck w]
    puts $out $text
    close $out
    set status [catch {exec ngspice -b $deck 2>@1} output]
    return [bench_figures $output id_error_pct]
}

test bench_low "an array 2% weaker reads 2%" -body {
    near [dict get [run_bench 1020.408163 1000] id_error_pct] 2.0
} -result 1
test bench_high "an array 2% stronger reads 2%, not -2%" -body {
    near [dict get [run_bench 980.392157 1000] id_error_pct] 2.0
} -result 1
test bench_past_limit "a 2.1% difference reads past the 2% limit" -body {
    expr {[dict get [run_bench 1021.450459 1000] id_error_pct] > 2}
} -result 1
test bench_strong "the strong-inversion figure is printed as well" -body {
    near [dict get [run_bench 1000 1050] id_error_strong_pct] 5.0
} -result 1
test bench_missing_include "a missing schematic include prints no figure" -body {
    run_bench 1000 1000 drop
} -returnCodes error -match glob -result {the bench printed no id_error_pct*}

test bench_figures_forms "an echoed figure and a padded meas line both read, a garbled one does not" -body {
    set output "gain_amp = 9.6\nbw_amp              =  1.6e+08\npeaking_amp=0.3\n"
    list [bench_figures $output {gain_amp bw_amp}] [catch {bench_figures $output peaking_amp}]
} -result {{gain_amp 9.6 bw_amp 1.6e+08} 1}

cleanupTests

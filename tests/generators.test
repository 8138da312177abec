source [file join [file dirname [file normalize [info script]]] common.tcl]

# ONE MAGIC RUN FOR EVERY CASE
set work [file join $root build test generators]
file delete -force $work
file mkdir $work
cd $root
run_magic tests/generator_cases.tcl [list LOGREX_CASES tests/cases/generators.txt LOGREX_OUT [file join $work results.txt]]
set outcome [dict create]
foreach line [split [string trim [read_file [file join $work results.txt]]] \n] {
    dict set outcome [lindex $line 0] [lrange $line 1 end]
}

foreach line [split [read_file tests/cases/generators.txt] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lassign $line label type options expected
    if {$expected eq "ok"} {
        test $label "$type accepts $options, DRC-clean in Magic" -body {
            lassign [dict get $outcome $label] status message written created errors
            list $status $written $errors
        } -result {0 1 0}
    } else {
        test $label "$type rejects $options and writes nothing" -body {
            lassign [dict get $outcome $label] status message written created
            list $status [string match "$expected*" $message] $written $created
        } -result {1 1 0 0}
    }
}

test build_nokit "the build stops on the made-up kit nokit" -body {
    run_magic layout/build.tcl {PDK nokit}
} -returnCodes error -match glob -result {*logrex: nfet_array: unknown kit nokit*logrex: build: 27 cells failed*}

cleanupTests

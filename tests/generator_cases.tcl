set cases $env(LOGREX_CASES)
set out $env(LOGREX_OUT)
source layout/load.tcl

set results [open $out w]
set file [open $cases]
set index 0
while {[gets $file line] >= 0} {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lassign $line label type options expected
    set folder [file join [file dirname $out] case[incr index]]
    file delete -force $folder
    set name case_$index
    set status [catch {logrex::cell::$type $name {*}$options -folder $folder} message]
    set written [llength [glob -nocomplain -directory $folder *]]
    set created [expr {$name in [cellname list allcells]}]
    set errors ""
    if {!$status} {
        select top cell
        drc check
        drc catchup
        set errors [drc list count total]
    }
    puts $results [list $label $status $message $written $created $errors]
    flush $results
}
close $file
close $results
quit -noprompt

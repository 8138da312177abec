set project $env(LOGREX_PROJECT)
set name $env(LOGREX_CELL)
source [file join $project layout load.tcl]
source [file join $project layout sizes.tcl]

set out [open $env(LOGREX_OUT) w]
foreach entry [logrex::sizes::list_cells] {
    lassign $entry cell type options
    if {$cell ne $name} {
        continue
    }
    logrex::cell::$type $cell {*}$options -folder [file join $project mag]
    select top cell
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        puts $out [list $why [llength $boxes]]
    }
}
close $out
quit -noprompt

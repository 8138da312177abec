source layout/load.tcl
source layout/sizes.tcl

set folder build/mag
set kit [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set failed 0
foreach entry [logrex::sizes::list_cells] {
    lassign $entry name type options
    if {[catch {logrex::cell::$type $name {*}$options -kit $kit -folder $folder} cell]} {
        puts stderr "$name: $cell"
        set failed 1
        continue
    }
    set out [open [file join $folder $name.dict] w]
    puts $out $cell
    close $out
    puts "built $name, [dict get $cell area_um2] um2"
}
if {$failed} {
    exit 1
}
quit -noprompt

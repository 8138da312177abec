proc build {folder kit} {
    source layout/load.tcl
    source layout/sizes.tcl
    set failed {}
    foreach entry [logrex::sizes::list_cells] {
        lassign $entry name type options
        if {[catch {logrex::cell::$type $name {*}$options -kit $kit -folder $folder} cell]} {
            puts stderr "$name: $cell"
            lappend failed $name
            continue
        }
        set out [open [file join $folder $name.dict] w]
        puts $out $cell
        close $out
        puts "built $name, [dict get $cell area_um2] um2"
    }
    if {[llength $failed]} {
        error "[llength $failed] cells failed: [join $failed {, }]"
    }
}

# Magic ends a script that fails with status 0, so every error exits here
set kit [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
if {[catch {build build/mag $kit} message]} {
    puts stderr "logrex: build: $message"
    exit 1
}
quit -noprompt

source layout/load.tcl
set folder $env(LOGREX_OUT)
set out [open [file join $folder done.txt] w]
foreach {name type options} $env(LOGREX_CELLS) {
    if {[catch {logrex::cell::$type $name {*}$options -folder $folder} message]} {
        puts $out "$name failed: $message"
        continue
    }
    puts $out "$name built"
}
close $out
quit -noprompt

source layout/load.tcl
source sizing/tables.tcl
source sizing/design.tcl
source layout/frontend.tcl

# Magic ends a script that fails with status 0, so every error exits here
if {[catch {logrex::frontend::build} message]} {
    puts stderr "logrex: frontend: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt

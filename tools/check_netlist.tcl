namespace eval logrex {}

# Fails on a netlist that xschem wrote with a value it could not resolve
# (xschem prints ? for a failed tcleval and exits 0) or a pin left unlabelled
proc logrex::check_netlist {path} {
    if {![file readable $path]} {
        error "logrex: check_netlist: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "logrex: check_netlist: $path is empty"
    }
    set problems {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match {\**} $line]} continue
        if {[regexp {=\?(\s|$)|^\?$|tcleval} $line]} {
            lappend problems "$path:$number: unresolved value: $line"
        }
        if {[regexp {^[XMRCVIxmrcvi]\S*\s.*\m(net\d+)\M} $line -> net]} {
            lappend problems "$path:$number: unlabelled net $net: $line"
        }
    }
    if {[llength $problems]} {
        error "logrex: check_netlist: [join $problems \n]"
    }
    return ok
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh tools/check_netlist.tcl NETLIST ..."
        exit 2
    }
    foreach path $argv {
        if {[catch {logrex::check_netlist $path} message]} {
            puts stderr $message
            exit 1
        }
    }
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A second simulation of the strong-inversion current row: the extracted
# nfet_array_m with its wire resistances and with them shorted, against its
# schematic. The row's difference must come from the wiring.
cd $root
exec signoff extract signoff/primitives.toml nfet_array_m 2>@1
set extracted [read_file build/extracted/nfet_array_m.spice]
set shorted {}
foreach line [split $extracted \n] {
    if {[regexp {^(R\S+ \S+ \S+) \S+} $line -> head]} {
        set line "$head 1e-3"
    }
    lappend shorted $line
}
set shorted [regsub {\.subckt nfet_array_m } [join $shorted \n] {.subckt nfet_array_m_shorted }]
set shorted [regsub {\.ends nfet_array_m} $shorted {.ends}]

proc strong_currents {extracted shorted} {
    global root env
    set folder [file join $root build test wiring]
    file mkdir $folder
    set deck [file join $folder deck.spice]
    set out [open $deck w]
    puts $out "nfet_array_m with and without wire resistance
.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
$extracted
$shorted
.include [file join $root build netlist reference nfet_array_m.spice]
Vgate g 0 0.9
Vwired d 0 0.9
Vshorted s 0 0.9
Vschematic r 0 0.9
Xwired d g 0 0 nfet_array_m
Xshorted s g 0 0 nfet_array_m_shorted
Xschematic r g 0 0 nfet_array_m_schematic
.control
set num_threads=1
op
echo \"wired = \$&i(Vwired)\"
echo \"shorted = \$&i(Vshorted)\"
echo \"schematic = \$&i(Vschematic)\"
.endc
.end"
    close $out
    set output [exec ngspice -b $deck 2>@1]
    set result [dict create]
    foreach name {wired shorted schematic} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            error "ngspice printed no $name: $output"
        }
        dict set result $name $value
    }
    return $result
}

set currents [strong_currents $extracted $shorted]
proc error_pct {name} {
    global currents
    expr {100 * abs([dict get $currents $name] - [dict get $currents schematic]) / abs([dict get $currents schematic])}
}

test wiring_wired "the wired array carries 2 to 5% less than its schematic" -body {
    set pct [error_pct wired]
    expr {$pct > 2 && $pct < 5}
} -result 1
test wiring_shorted "with the wires shorted it matches within 0.01%" -body {
    expr {[error_pct shorted] < 0.01}
} -result 1
test wiring_sense "the wiring lowers the current, never raises it" -body {
    expr {abs([dict get $currents wired]) < abs([dict get $currents schematic])}
} -result 1

cleanupTests

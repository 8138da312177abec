source [file join [file dirname [file normalize [info script]]] common.tcl]

# signoff's lvs refuses a schematic with no device, so the rings' own
# extraction stands in: one port, the tap's net, and no device at all
cd $root
set rings {ptap_ring_s ptap_ring_m ptap_ring_l nwell_ring_s nwell_ring_m nwell_ring_l}
file delete -force build/test/rings
file mkdir build/test/rings
set ready 1
foreach name $rings {
    set ready [expr {$ready && [file isfile build/mag/$name.mag]}]
}
if {$ready} {
    run_magic tests/ring_extract.tcl [list LOGREX_OUT build/test/rings/done.txt LOGREX_CELLS $rings]
}

proc ring_netlist {name} {
    set lines {}
    foreach line [split [read_file build/test/rings/$name.spice] \n] {
        if {$line ne "" && [string index $line 0] ni {* .}} {
            lappend lines $line
        } elseif {[string match .subckt* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

test rings_built "every ring cell is built" -body {set ready} -result 1
foreach name $rings {
    set port [expr {[string match ptap* $name] ? "B" : "W"}]
    test ${name}_extracted "$name extracts to its port $port and no device" -body {
        ring_netlist $name
    } -result [list ".subckt $name $port"]
}

test ring_netlist_device "a netlist with a device is told apart" -body {
    set text ".subckt ptap_ring_s B\nX0 B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends"
    file mkdir build/test/rings
    set out [open build/test/rings/case_device.spice w]
    puts $out $text
    close $out
    ring_netlist case_device
} -result {{.subckt ptap_ring_s B} {X0 B B B B sky130_fd_pr__nfet_01v8 w=1 l=0.15}}
test ring_netlist_missing "a missing extraction fails" -body {
    ring_netlist case_absent
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests

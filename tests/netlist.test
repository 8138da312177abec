source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root netlist primitives.tcl]

test netlist_ports "an array has ports D G S B" -body {
    lindex [split [logrex::netlist::cell n1 nfet_array {-w 1 -l 0.15 -fingers 3 -multiplier 1 -dummies 0}] \n] 0
} -result {.subckt n1 D G S B}
test netlist_fingers "one device per finger and row" -body {
    set text [logrex::netlist::cell n1 pfet_array {-w 1 -l 0.15 -fingers 3 -multiplier 2 -dummies 0}]
    llength [regexp -all -inline -line {^XM\d+ D G S B sky130_fd_pr__pfet_01v8 w=1 l=0.15$} $text]
} -result 6
test netlist_dummies_even "with even fingers both dummies sit on S" -body {
    set text [logrex::netlist::cell n1 nfet_array {-w 1 -l 0.15 -fingers 2 -multiplier 1 -dummies 1}]
    regexp -all -inline -line {^XM\d+ (\S+) \1 \1 B} $text
} -result {{XM3 S S S B} S {XM4 S S S B} S}
test netlist_dummies_odd "with odd fingers the right dummy sits on D" -body {
    set text [logrex::netlist::cell n1 nfet_array {-w 1 -l 0.15 -fingers 3 -multiplier 1 -dummies 1}]
    regexp -all -inline -line {^XM\d+ (\S+) \1 \1 B} $text
} -result {{XM4 S S S B} S {XM5 D D D B} D}
test netlist_missing "a size set without -dummies fails" -body {
    logrex::netlist::cell n1 nfet_array {-w 1 -l 0.15 -fingers 3 -multiplier 1}
} -returnCodes error -result {logrex: netlist: n1 has no -dummies in layout/sizes.tcl}
test netlist_type "an unknown type fails" -body {
    logrex::netlist::cell n1 nokit_array {}
} -returnCodes error -result {logrex: netlist: no subcircuit for type nokit_array}
test netlist_mirror "a mirror's reference is diode-connected and its output shares the gate" -body {
    set text [logrex::netlist::cell m1 mirror {-polarity n -w 1 -l 0.5 -fingers 2 -ratio 2 -multiplier 1}]
    lrange [split $text \n] 0 end
} -result {{.subckt m1 IN OUT S B} {XM1 OUT IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5} {XM2 OUT IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5} {XM3 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5} {XM4 IN IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5} {XM5 OUT IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5} {XM6 OUT IN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5} {XM7 S S S B sky130_fd_pr__nfet_01v8 w=1 l=0.5} {XM8 S S S B sky130_fd_pr__nfet_01v8 w=1 l=0.5} .ends}
test netlist_pair_counts "a pair has equal fingers on A and B and two dummies a row" -body {
    set text [logrex::netlist::cell p1 pair_common_centroid {-polarity p -w 1 -l 0.5 -fingers 4 -multiplier 2 -pattern ABBA/BAAB -dummies 1}]
    list [lindex [split $text \n] 0] \
        [llength [regexp -all -line -inline {^XM\d+ DA GA S B sky130_fd_pr__pfet_01v8 w=1 l=0.5$} $text]] \
        [llength [regexp -all -line -inline {^XM\d+ DB GB S B sky130_fd_pr__pfet_01v8 w=1 l=0.5$} $text]] \
        [llength [regexp -all -line -inline {^XM\d+ S S S B } $text]]
} -result {{.subckt p1 DA DB GA GB S B} 8 8 4}
test netlist_pair_no_dummies "a pair without dummies has none" -body {
    set text [logrex::netlist::cell p1 pair_interdigitated {-polarity n -w 1 -l 0.5 -fingers 2 -multiplier 1 -pattern ABAB -dummies 0}]
    regexp -all -line {^XM\d+ S S S B } $text
} -result 0
test netlist_polarity "an unknown polarity fails" -body {
    logrex::netlist::cell m1 mirror {-polarity x -w 1 -l 0.5 -fingers 2 -ratio 2 -multiplier 1}
} -returnCodes error -result {logrex: netlist: m1 has polarity 'x', not n or p}
test netlist_every_cell "every listed cell has a subcircuit" -body {
    set missing {}
    foreach entry [logrex::sizes::list_cells] {
        lassign $entry name type options
        if {[catch {logrex::netlist::cell $name $type $options}]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

cleanupTests

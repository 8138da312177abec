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
test netlist_resistor_ports "a resistor has ports P N B" -body {
    lindex [split [logrex::netlist::cell r1 res_high_po_array {-model high_po -w 1.41 -l 4 -fingers 2 -multiplier 1 -series 2 -parallel 1 -dummies 0}] \n] 0
} -result {.subckt r1 P N B}
test netlist_resistor_series "series steps run from P through n1 and n2 to N, parallel segments between the same nodes" -body {
    set text [logrex::netlist::cell r1 res_high_po_array {-model high_po -w 1.41 -l 4 -fingers 3 -multiplier 2 -series 3 -parallel 2 -dummies 0}]
    list [regexp -all -line {^XR\d+ } $text] \
        [lmap {line from to} [regexp -all -inline -line {^XR\d+ (\S+) (\S+) B } $text] {list $from $to}]
} -result {6 {{P n1} {P n1} {n1 n2} {n1 n2} {n2 N} {n2 N}}}
test netlist_resistor_dummies "a resistor has two dummies a row, each on B B B" -body {
    set text [logrex::netlist::cell r1 res_high_po_array {-model high_po -w 1.41 -l 4 -fingers 3 -multiplier 2 -series 6 -parallel 1 -dummies 1}]
    regexp -all -line {^XR\d+ B B B sky130_fd_pr__res_high_po_1p41 l=4$} $text
} -result 4
test netlist_resistor_no_dummies "a resistor without dummies has none" -body {
    set text [logrex::netlist::cell r1 res_high_po_array {-model high_po -w 1.41 -l 4 -fingers 3 -multiplier 2 -series 6 -parallel 1 -dummies 0}]
    regexp -all -line {^XR\d+ B B B } $text
} -result 0
test netlist_resistor_model "the model name follows the model and the width" -body {
    lmap model {high_po xhigh_po} {
        set text [logrex::netlist::cell r1 res_high_po_array [list -model $model -w 0.69 -l 4 -fingers 1 -multiplier 1 -series 1 -parallel 1 -dummies 0]]
        lindex [split $text \n] 1
    }
} -result {{XR1 P N B sky130_fd_pr__res_high_po_0p69 l=4} {XR1 P N B sky130_fd_pr__res_xhigh_po_0p69 l=4}}
test netlist_resistor_missing "a resistor size set without -series fails" -body {
    logrex::netlist::cell r1 res_high_po_array {-model high_po -w 1.41 -l 4 -fingers 2 -multiplier 1 -parallel 1 -dummies 1}
} -returnCodes error -result {logrex: netlist: r1 has no -series in layout/sizes.tcl}
test netlist_capacitor_ports "a capacitor has ports TOP BOT" -body {
    lindex [split [logrex::netlist::cell c1 mim_array {-w 2 -l 3 -fingers 2 -multiplier 3 -dummies 0}] \n] 0
} -result {.subckt c1 TOP BOT}
test netlist_capacitor_ring "a capacitor has one unit per finger and row, and its dummy ring's units on BOT BOT" -body {
    set text [logrex::netlist::cell c1 mim_array {-w 2 -l 3 -fingers 2 -multiplier 3 -dummies 1}]
    list [regexp -all -line {^XC\d+ TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3$} $text] \
        [regexp -all -line {^XC\d+ BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=3$} $text] \
        [regexp -all -line {^XC\d+ } $text]
} -result {6 14 20}
test netlist_capacitor_no_dummies "a capacitor without dummies has only its units" -body {
    set text [logrex::netlist::cell c1 mim_array {-w 2 -l 3 -fingers 2 -multiplier 3 -dummies 0}]
    list [regexp -all -line {^XC\d+ TOP BOT } $text] [regexp -all -line {^XC\d+ BOT BOT } $text]
} -result {6 0}
test netlist_capacitor_missing "a capacitor size set without -dummies fails" -body {
    logrex::netlist::cell c1 mim_array {-w 2 -l 3 -fingers 2 -multiplier 3}
} -returnCodes error -result {logrex: netlist: c1 has no -dummies in layout/sizes.tcl}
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

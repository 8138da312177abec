source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root layout rules.tcl]
source [file join $root layout paint.tcl]
source [file join $root layout frontend.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build test frontend_layout]
file mkdir $scratch

# Boxes and points below are in grid units of 5 nm: the stub pitch of 0.7 um
# is 140, the track spacing of 1.2 um is 240.

# NETLIST
set netlist [file join $cases frontend_layout_netlist.spice]

test netlist_mos "MOS lines give their model and four nets, a continued line joined" -body {
    set devices [logrex::frontend::read_netlist $netlist]
    list [dict get $devices Mtail] [dict get $devices Mamp_p]
} -result {{nfet_01v8 {tail iref vss vss}} {nfet_01v8 {x_p inp tail vss}}}
test netlist_chain "a bus of three segments is one chain, its ends P and N, its body B" -body {
    set devices [logrex::frontend::read_netlist $netlist]
    list [dict get $devices R1] [lsearch -all -inline -glob [dict keys $devices] R1*]
} -result {{res_high_po_2p85 {x_p y_p vss}} R1}
test netlist_mim "a MiM gives its top and bottom plates" -body {
    dict get [logrex::frontend::read_netlist $netlist] Cc_p
} -result {cap_mim_m3_1 {cc_p x_p}}
test netlist_missing "a missing netlist fails" -body {
    logrex::frontend::read_netlist [file join $scratch nothing.spice]
} -returnCodes error -match glob -result {logrex: frontend: no netlist *nothing.spice, run make netlist}
test netlist_no_model "an instance of no sky130_fd_pr__ model fails" -body {
    logrex::frontend::read_netlist [write_file no_model.spice "XMa d g s b nfet_01v8 L=1 W=1\n"]
} -returnCodes error -match glob -result {logrex: frontend: *no_model.spice: no model on XMa}
test netlist_no_chain "a bus whose segments repeat their ends is no chain" -body {
    logrex::frontend::read_netlist [write_file no_chain.spice \
        "XR2\[1\] a b vss sky130_fd_pr__res_high_po_0p69 L=1\nXR2\[0\] a b vss sky130_fd_pr__res_high_po_0p69 L=1\n"]
} -returnCodes error -match glob -result {logrex: frontend: *no_chain.spice: R2 is no chain of segments}

# PARTS
test split_exact "52 fingers in 4 rows are one cell of 13 by 4" -body {
    logrex::frontend::split_fingers 52 4
} -result {{13 4}}
test split_remainder "43 fingers in 4 rows leave a row of 3" -body {
    logrex::frontend::split_fingers 43 4
} -result {{10 4} {3 1}}
test split_rows_above_fingers "3 fingers in 4 rows are 3 rows of one" -body {
    logrex::frontend::split_fingers 3 4
} -result {{1 3}}
test mirror_name_half "a part of the p half has its mirror on the n half" -body {
    list [logrex::frontend::mirror_name Mamp_p] [logrex::frontend::mirror_name x_p]
} -result {Mamp_n x_n}
test mirror_name_shared "a shared part, or _p inside a name, is its own mirror" -body {
    list [logrex::frontend::mirror_name Mbias] [logrex::frontend::mirror_name Mpass_p_gate_amp]
} -result {Mbias Mpass_p_gate_amp}

# GEOMETRY
test place_shift "a placed box shifts by dx and dy" -body {
    logrex::frontend::place_box {10 20 30 40} 100 5 0
} -result {110 25 130 45}
test place_flip "a flipped box maps x to dx - x, its ends swapped" -body {
    logrex::frontend::place_box {10 20 30 40} 100 5 1
} -result {70 25 90 45}
test mirror_shapes_axis "shapes mirror about the axis at 0" -body {
    logrex::frontend::mirror_shapes {{metal1 10 0 30 5} {metal3 -40 7 -20 9}} 0
} -result {{metal1 -30 0 -10 5} {metal3 20 7 40 9}}
test mirror_shapes_shifted "shapes mirror about an axis at 100" -body {
    logrex::frontend::mirror_shapes {{metal2 10 0 30 5}} 100
} -result {{metal2 170 0 190 5}}

# VIA STACKS
# Widths in um of each layer of a stack from metal1 to metal4
proc stack_widths {from to} {
    set result {}
    foreach shape [logrex::frontend::stack 0 0 $from $to] {
        lassign $shape layer x1 y1 x2 y2
        lappend result $layer [logrex::paint::um [expr {$x2 - $x1}]] [logrex::paint::um [expr {$y2 - $y1}]]
    }
    return $result
}

test stack_cuts "via1, via2 and via3 are drawn 0.26, 0.28 and 0.32 um square" -body {
    lrange [stack_widths 1 4] 0 8
} -result {via1 0.26 0.26 via2 0.28 0.28 via3 0.32 0.32}
test stack_one_two "metal1 and metal2 enclose a via1 by 0.03 um more on two sides (via.5a less via.4a)" -body {
    logrex::frontend::stack 0 0 1 2
} -result {{via1 -26 -26 26 26} {metal1 -32 -26 32 26} {metal2 -32 -26 32 26}}
test stack_one_three "metal2 between two vias takes the larger pad of each side" -body {
    logrex::frontend::stack 0 0 1 3
} -result {{via1 -26 -26 26 26} {via2 -28 -28 28 28} {metal1 -32 -26 32 26} {metal2 -37 -28 37 28} {metal3 -33 -33 33 33}}
test stack_three_four "a via3 at 100 200 has a metal4 pad of 0.5 um, 0.25 um2 over m4.4a" -body {
    set shapes [logrex::frontend::stack 100 200 3 4]
    lassign [lindex $shapes end] layer x1 y1 x2 y2
    list $shapes [expr {[logrex::paint::um [expr {$x2 - $x1}]] * [logrex::paint::um [expr {$y2 - $y1}]] >= [logrex::rules::value m4.4a]}]
} -result {{{via3 68 168 132 232} {metal3 62 168 138 232} {metal4 50 150 150 250}} 1}
test stack_none "a stack from a metal to itself is empty" -body {
    logrex::frontend::stack 0 0 3 3
} -result {}

# PINS
test pin_y_buses "a tap keeps under its top edge by a via1, a drain bus by a via2 on its far side" -body {
    lmap port {B DA DB} {logrex::frontend::pin_y $port {metal1 0 100 500 160}}
} -result {134 132 128}
test pin_y_top "a MiM's top plate pin sits 1.8 um below its lead" -body {
    logrex::frontend::pin_y TOP {metal4 0 100 100 500}
} -result -260
test pin_y_plain "another port's pin sits at its middle" -body {
    logrex::frontend::pin_y S {metal1 0 100 500 160}
} -result 130
test free_near "a column nearer than the pitch to a used one is taken" -body {
    logrex::frontend::free 100 {0 239} 140
} -result 0
test free_at_pitch "a column one pitch from every used one is free" -body {
    logrex::frontend::free 100 {-40 240} 140
} -result 1

test column_fixed_free "a fixed pad takes its centre" -body {
    logrex::frontend::column {metal1 100 0 200 50} {} "" 1 {0 1000}
} -result {150 1 {}}
test column_fixed_taken "a fixed pad whose centre is used keeps it, not ok" -body {
    logrex::frontend::column {metal1 100 0 200 50} {200} "" 1 {0 1000}
} -result {150 0 {}}
test column_bus_right "a bus takes the column 0.2 um inside its right end" -body {
    logrex::frontend::column {metal2 0 0 1000 50} {} "" 0 {-1000 2000}
} -result {960 1 {}}
test column_bus_inside "a bus whose right end is used takes the next free column leftwards" -body {
    logrex::frontend::column {metal2 0 0 1000 50} {960} "" 0 {-1000 2000}
} -result {820 1 {}}
test column_past_right "a bus blocked inside goes half a pitch past its right end on its own metal" -body {
    logrex::frontend::column {metal2 0 0 300 50} {150} "" 0 {-1000 1000}
} -result {370 1 {metal2 0 0 420 50}}
test column_past_left "a bus whose right is out of reach goes past its left end" -body {
    logrex::frontend::column {metal2 0 0 300 50} {150} "" 0 {-1000 360}
} -result {-70 1 {metal2 -120 0 300 50}}
test column_no_room "a bus blocked inside with no reach beyond it has no column" -body {
    logrex::frontend::column {metal2 0 0 300 50} {150} "" 0 {0 300}
} -result {{} 0 {}}
test column_axis "on the p half a column keeps half a pitch from the axis" -body {
    logrex::frontend::column {metal2 -300 0 -20 50} {} 0 0 {-1000 0}
} -result {-70 1 {}}
test column_mirror_used "on the p half the mirror of a used column is refused" -body {
    list [logrex::frontend::column {metal2 -1000 0 -500 50} {600} "" 0 {-2000 0}] \
        [logrex::frontend::column {metal2 -1000 0 -500 50} {600} 0 0 {-2000 0}]
} -result {{-540 1 {}} {-740 1 {}}}

# ROOM BESIDE CELLS
test columns_plain "an array of four nets has four columns" -body {
    logrex::frontend::columns nfet_array {D d G g S s B vss}
} -result 4
test columns_joined "a source on its body and a diode's gate on its drain count one less each" -body {
    list [logrex::frontend::columns nfet_array {D d G g S vss B vss}] \
        [logrex::frontend::columns pfet_array {D d G d S vdd B vdd}]
} -result {3 2}
test columns_pair "a pair joins no ports" -body {
    logrex::frontend::columns pair_interdigitated {DA a GA g S s B s DB b GB g}
} -result 6
test room_narrow "a cell 1 um wide with four columns needs 5 pitches, 2.5 um more" -body {
    logrex::frontend::room {0 0 200 500} nfet_array {D d G g S s B vss}
} -result 500
test room_joined "a joined source needs a pitch less" -body {
    logrex::frontend::room {0 0 200 500} nfet_array {D d G g S vss B vss}
} -result 360
test room_wide "a cell wider than its columns needs no room" -body {
    logrex::frontend::room {0 0 1000 100} nfet_array {D d G g S s B vss}
} -result 0
test room_mim "a MiM adds its 2 um moat to the room of its columns" -body {
    list [logrex::frontend::moat mim_array] [logrex::frontend::moat nfet_array] \
        [logrex::frontend::room {0 0 200 100} mim_array {TOP a BOT b}]
} -result {400 0 620}

# CHANNELS
test tracks_supplies "supplies run from spine to spine, one track each, whatever their pins" -body {
    logrex::frontend::tracks {{vss 300 0 {}} {vdd 100 0 {}} {vdd -200 0 {}}} {vdd {-5000 5000} vss {-5400 5400}}
} -result {{{vdd -5000 5000}} {{vss -5400 5400}}}
test tracks_disjoint "two nets far apart share a track" -body {
    logrex::frontend::tracks {{a 0 0 {}} {a 100 0 {}} {b 1000 0 {}} {b 1200 0 {}}} {}
} -result {{{a 0 100} {b 1000 1200}}}
test tracks_overlap "overlapping nets take a track each, in order of their left edge" -body {
    logrex::frontend::tracks {{b 300 0 {}} {b 800 0 {}} {a 0 0 {}} {a 500 0 {}}} {}
} -result {{{a 0 500}} {{b 300 800}}}
test tracks_gap_under "a gap of 1.175 um, just under the spacing, needs a new track" -body {
    logrex::frontend::tracks {{a 0 0 {}} {a 100 0 {}} {b 335 0 {}} {b 500 0 {}}} {}
} -result {{{a 0 100}} {{b 335 500}}}
test tracks_gap_exact "a gap of exactly 1.2 um shares the track" -body {
    logrex::frontend::tracks {{a 0 0 {}} {a 100 0 {}} {b 340 0 {}} {b 500 0 {}}} {}
} -result {{{a 0 100} {b 340 500}}}
test tracks_gap_over "a gap of 1.225 um, just over the spacing, shares the track" -body {
    logrex::frontend::tracks {{a 0 0 {}} {a 100 0 {}} {b 345 0 {}} {b 500 0 {}}} {}
} -result {{{a 0 100} {b 345 500}}}
test tracks_packing "a third net takes the first track where it fits" -body {
    logrex::frontend::tracks {{a 0 0 {}} {a 500 0 {}} {b 100 0 {}} {b 300 0 {}} {c 600 0 {}} {c 700 0 {}}} {}
} -result {{{a 0 500}} {{b 100 300} {c 600 700}}}
test tracks_spine "a net's track reaches on to its spine" -body {
    logrex::frontend::tracks {{c 100 0 {}} {c 200 0 {}} {d -300 0 {}} {d -100 0 {}}} {c 600 d -900}
} -result {{{d -900 -100}} {{c 100 600}}}
test tracks_no_column "a pin joined inside its cell has no column and no track" -body {
    logrex::frontend::tracks {{a {} {} {}} {b 100 0 {}}} {}
} -result {{{b 100 100}}}

# PORT LABELS
test track_label_right_end "a track left of the axis is labelled at its right end" -body {
    logrex::frontend::track_label inp 790 -9304 -934
} -result {inp metal2 -964 760 -904 820}
test track_label_left_end "a track right of the axis is labelled at its left end" -body {
    logrex::frontend::track_label inn 690 934 9304
} -result {inn metal2 904 660 964 720}
test track_label_across "a track across the axis is labelled at the end nearer it" -body {
    list [logrex::frontend::track_label a 0 -100 300] [logrex::frontend::track_label b 0 -300 100]
} -result {{a metal2 -130 -30 -70 30} {b metal2 70 -30 130 30}}
test track_label_even "ends equally far from the axis give the left end" -body {
    logrex::frontend::track_label c 0 -200 200
} -result {c metal2 -230 -30 -170 30}

set tracks {{{vdd -5000 5000}} {{a 0 100}} {{b 300 800}}}
test channel_empty "a channel without tracks is its two margins, 1.2 um" -body {
    logrex::frontend::channel_height {}
} -result 240
test channel_height "a supply track takes 1.2 um, a signal 0.5 um, over 1.2 um of margins" -body {
    logrex::frontend::channel_height $tracks
} -result 680
test track_ys_up "tracks above an edge at 1000 from 0.6 um past it, 0.2 um apart" -body {
    logrex::frontend::track_ys $tracks 1000 1
} -result {1220 1390 1490}
test track_ys_down "tracks below an edge at 1000 go down by the same steps" -body {
    logrex::frontend::track_ys $tracks 1000 -1
} -result {780 610 510}

# SPINE RUNS
# Channels below band 0, above bands 1 and 2: from the bottom, the channel
# of band i is at 2 i when below it, at 2 i + 1 when above
set layout [list [dict create spec {name input channel below}] [dict create spec {name amplifier channel above}] \
    [dict create spec {name resistors channel above}]]
test run_span "a spine over bands 0 and 2 runs from the channel below 0 to the one above 2" -body {
    logrex::frontend::run $layout {2 0}
} -result {0 5}
test run_above "a spine over bands 1 and 2 runs between the channels above them" -body {
    logrex::frontend::run $layout {1 2}
} -result {3 5}
test run_one "a single band's run is its channel" -body {
    list [logrex::frontend::run $layout 0] [logrex::frontend::run $layout 1]
} -result {{0 0} {3 3}}

# STRAPS
test strap_two "two pins at one height give a metal2 strap 1 um wide between their via pads" -body {
    logrex::frontend::strap ytail {{ytail 700 300 {}} {other 0 900 {}} {ytail {} {} {{metal1 0 0 1 1}}} {ytail -500 300 {}}}
} -result {ytail {} {} {{metal2 -537 200 737 400}}}
test strap_one "a strap of one pin fails" -body {
    logrex::frontend::strap ytail {{ytail -500 300 {}} {other 700 300 {}}}
} -returnCodes error -result {logrex: frontend: the strap of ytail needs two pins at one height, found 1}
test strap_three "a strap of three pins fails" -body {
    logrex::frontend::strap ytail {{ytail -500 300 {}} {ytail 0 300 {}} {ytail 700 300 {}}}
} -returnCodes error -result {logrex: frontend: the strap of ytail needs two pins at one height, found 3}
test strap_heights "a strap of two pins at different heights fails" -body {
    logrex::frontend::strap ytail {{ytail -500 300 {}} {ytail 700 301 {}}}
} -returnCodes error -result {logrex: frontend: the strap of ytail needs two pins at one height, found 2}

# TAP CONTACTS IN PIECES
test dashes_short "a rectangle no longer than a piece stays whole" -body {
    logrex::paint::dashes {psc 0 0 200 34} 200 1000
} -result {{psc 0 0 200 34}}

test dashes_long "pieces start and end with the rectangle, at most a pitch apart" -body {
    set pieces [logrex::paint::dashes {psc 0 0 2201 34} 200 1000]
    set starts [lmap piece $pieces {lindex $piece 1}]
    set gaps {}
    foreach a [lrange $starts 0 end-1] b [lrange $starts 1 end] {
        lappend gaps [expr {$b - $a <= 1000}]
    }
    list [llength $pieces] [lindex $pieces 0] [lindex $pieces end] [lsort -unique $gaps]
} -result {4 {psc 0 0 200 34} {psc 2001 0 2201 34} 1}

test dashes_upright "an upright rectangle is cut along y" -body {
    logrex::paint::dashes {mcon 0 0 34 1200} 200 1000
} -result {{mcon 0 0 34 200} {mcon 0 1000 34 1200}}

cleanupTests

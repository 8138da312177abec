namespace eval logrex::frontend {
    # Sizes from the sizing study, nets from the schematic's netlist
    variable sizes_file sizing/frontend_sizes.spice
    variable netlist_file build/netlist/frontend.spice
    variable folder build/mag
    variable ports {inp inn outp outn mode iref vdd vss}
    variable supplies {vdd vss}

    # Bands from the input edge up. Each lists its parts on the p half from
    # the axis outwards, mirrored onto the n half, and its shared parts across
    # the axis in one row or two. A part of the p half named without _p is
    # shared and split in two, one half on each side. The channel of a band
    # lies below or above it. Of a part, rows spreads an array's fingers,
    # split cuts each resistor segment into pieces in series, and vflip turns
    # a MiM's leads to a channel above. straps names nets that a band joins
    # on metal2 between their two pins.
    variable bands {
        {name input channel below ring ptap
            half {
                {pair Mamp_p Mbyp_p cg_w cg_l cg_fingers}
                {array Mboost_input_p boost_switch_w switch_l 1}
                {array Mboost_tail_p boost_switch_w switch_l 1}
                {array Mboost_p unit_n_w unit_n_l boost_fingers rows 3}
                {array Msink_p unit_n_w unit_n_l sink_fingers rows 4}
            }
            center {}}
        {name amplifier channel above
            half {
                {array Mgain_p gain_w gain_l gain_fingers rows 2}
                {array Mout_p out_w out_l out_fingers}
                {pair Mcm_ref_p Mcm_out_p cm_w cm_l cm_fingers}
                {array Mtail_p unit_n_w unit_n_l tail_fingers}
                {array Mtail_feedback tail_feedback_w unit_n_l tail_feedback_fingers rows 4}
            }
            center {
                {array Mbias unit_n_w unit_n_l bias_fingers}
                {array Mpleg unit_n_w unit_n_l pbias_fingers}
                {array Mxleg unit_n_w unit_n_l xbias_fingers}
                {array Moleg unit_n_w unit_n_l obias_fingers}
            }
            upper {
                {array Mxtrim trim_w trim_l trim_fingers}
                {array Motrim trim_w trim_l out_trim_fingers}
                {array Mservo_diode unit_n_w unit_n_l servo_fingers}
                {array Mservo_mirror unit_n_w unit_n_l servo_fingers}
            }}
        {name sources channel above ring nwell
            half {
                {pair Msteer_x_p Msteer_y_p steer_w steer_l steer_fingers}
                {array Mxsource_p unit_p_w unit_p_l xsource_fingers}
                {array Mload_p unit_p_w unit_p_l load_fingers rows 2}
                {res Rcc_p cc_zero_w cc_zero_l cc_zero_segments split 2}
                {mim Cc_p cc_w cc_l 1 vflip 1 dummies 0}
                {array Mpsource_p unit_p_w unit_p_l psource_fingers rows 4}
            }
            center {
                {array Mpbias unit_p_w unit_p_l pbias_fingers}
                {array Mxbias unit_p_w unit_p_l xbias_fingers}
                {array Mobias unit_p_w unit_p_l obias_fingers}
            }
            upper {
                {array Mcgbias unit_p_w unit_p_l cg_bias_fingers}
                {array Mvref_source unit_p_w unit_p_l vref_source_fingers}
                {array Mservo_ref unit_p_w unit_p_l servo_fingers}
            }}
        {name resistors channel above straps {ytail y_p y_n}
            half {
                {res R2_p fb_w fb_l r2_segments}
                {res R1_p fb_w fb_l r1_segments}
            }
            center {}}
        {name outputs channel above ring nwell
            half {
                {array Mcm_p unit_cm_w unit_cm_l source_cm_fingers}
                {array Mfixed_p unit_p_w unit_p_l source_fingers rows 4}
            }
            center {
                {array Mcmfb unit_cm_w unit_cm_l cmfb_fingers}
                {array Mcm_other unit_cm_w unit_cm_l cmfb_fingers}
                {array Mservo_replica unit_cm_w unit_cm_l servo_cm_fingers}
                {array Mdiode_x diode_w diode_l 1}
                {array Mdiode_y diode_w diode_l 1}
                {array Mpull_x pull_w switch_l 1}
                {array Mpull_y pull_w switch_l 1}
                {array Mpass_p_gate_amp gate_switch_p_w switch_l 1}
                {array Mpass_p_gate_bypass gate_switch_p_w switch_l 1}
            }
            upper {
                {array Minvert_p switch_p_w switch_l 1}
                {array Mbuffer_p switch_p_w switch_l 1}
                {array Mlate_b_p switch_p_w switch_l 1}
                {array Mlate_p switch_p_w switch_l 1}
                {array Mnand_p1 switch_p_w switch_l 1}
                {array Mnand_p2 switch_p_w switch_l 1}
                {array Mnor_p1 gate_switch_p_w switch_l 1}
                {array Mnor_p2 gate_switch_p_w switch_l 1}
                {array Men_amp_b_p switch_p_w switch_l 1}
                {array Men_bypass_p switch_p_w switch_l 1}
            }}
        {name capacitors channel below
            half {}
            center {
                {res Rb rb_w rb_l rb_segments}
                {res Rvref vref_w vref_l vref_segments split 2}
                {mim Cservo servo_c_w servo_c_l servo_c_units dummies 0}
                {res Rzero servo_zero_w servo_zero_l servo_zero_segments}
                {res Rshift shift_w shift_l shift_segments split 2}
                {res Rdelay delay_w delay_l 1 split 3}
            }}
        {name decoder channel above
            half {}
            center {
                {array Mreplica cg_replica_w cg_l 1}
                {array Mcopy_amp cg_w cg_l copy_fingers}
                {array Mcopy_bypass cg_w cg_l copy_fingers}
                {array Mcopy_sink unit_n_w unit_n_l copy_sink_fingers rows 2}
                {array Mbleed_x unit_n_w unit_n_l bleed_fingers}
                {array Mbleed_y unit_n_w unit_n_l bleed_fingers}
                {array Mvref_replica cm_w cm_l cm_fingers}
                {moscap Cvcg vcg_cap_w vcg_cap_l vcg_cap_fingers rows 2}
            }
            upper {
                {array Mpass_n_gate_amp gate_switch_n_w switch_l 1}
                {array Moff_gate_amp gate_switch_n_w switch_l 1}
                {array Mpass_n_gate_bypass gate_switch_n_w switch_l 1}
                {array Moff_gate_bypass gate_switch_n_w switch_l 1}
                {array Minvert_n switch_n_w switch_l 1}
                {array Mbuffer_n switch_n_w switch_l 1}
                {moscap Cdelay delay_cap_w delay_cap_l 1}
                {array Mlate_b_n switch_n_w switch_l 1}
                {array Mlate_n switch_n_w switch_l 1}
                {array Mnand_n1 gate_switch_n_w switch_l 1}
                {array Mnand_n2 gate_switch_n_w switch_l 1}
                {array Mnor_n1 switch_n_w switch_l 1}
                {array Mnor_n2 switch_n_w switch_l 1}
                {array Men_amp_b_n switch_n_w switch_l 1}
                {array Men_bypass_n switch_n_w switch_l 1}
            }}
    }

    # Pitches and widths in um
    variable gap 1.3
    variable stub_pitch 0.7
    variable stub_width 0.3
    variable track_pitch 0.5
    variable track_width 0.3
    variable supply_track_width 1.0
    variable spine_pitch 0.9
    variable spine_width 0.5
    variable supply_spine_width 2.0
    variable rail_width 3.0
    variable channel_margin 0.6
    variable strap_width 1.0
    variable ring_margin 2.0
    variable ring_width 0.5
    variable well_ring_width 1.0
}

# INPUTS

proc logrex::frontend::units {value} {
    return [logrex::paint::units $value]
}

proc logrex::frontend::size {name} {
    variable sizes
    if {[string is double -strict $name]} {
        return $name
    }
    if {![dict exists $sizes $name]} {
        error "logrex: frontend: the sizes have no $name"
    }
    return [dict get $sizes $name]
}

# Instances of the netlist as a dict name -> {model nets}, with the
# segments of a resistor bus joined into one chain name -> {model {P N B}}
proc logrex::frontend::read_netlist {path} {
    if {![file readable $path]} {
        error "logrex: frontend: no netlist $path, run make netlist"
    }
    set in [open $path]
    set text [read $in]
    close $in
    regsub -all {\n\+} $text " " text
    set devices [dict create]
    set chains [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set nets {}
        set model ""
        foreach token $rest {
            if {[string match sky130_fd_pr__* $token]} {
                set model [string range $token 14 end]
                break
            }
            lappend nets $token
        }
        if {$model eq ""} {
            error "logrex: frontend: $path: no model on X$name"
        }
        if {[regexp {^(\w+)\[\d+\]$} $name -> base]} {
            dict lappend chains $base [list $model $nets]
            continue
        }
        dict set devices $name [list $model $nets]
    }
    dict for {base segments} $chains {
        set count [dict create]
        set model [lindex $segments 0 0]
        set body [lindex $segments 0 1 2]
        foreach segment $segments {
            foreach net [lrange [lindex $segment 1] 0 1] {
                dict incr count $net
            }
        }
        set ends [dict keys [dict filter $count value 1]]
        if {[llength $ends] != 2} {
            error "logrex: frontend: $path: $base is no chain of segments"
        }
        dict set devices $base [list $model [list {*}$ends $body]]
    }
    return $devices
}

proc logrex::frontend::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "logrex: frontend: the netlist has no $name"
    }
    return [dict get $devices $name]
}

# Mirror name of a part of the p half
proc logrex::frontend::mirror_name {name} {
    if {[regsub {_p$} $name _n result]} {
        return $result
    }
    return $name
}

# PARTS
# A part becomes one or more primitive cells. Each cell is
# {cell type options terminals}, where terminals maps the cell's ports to
# the device's terminals.

proc logrex::frontend::option {part key default} {
    set index [lsearch -exact $part $key]
    if {$index < 0} {
        return $default
    }
    return [lindex $part [expr {$index + 1}]]
}

# Finger counts of the cells of an array of N fingers in rows
proc logrex::frontend::split_fingers {fingers rows} {
    set rows [expr {min($rows, $fingers)}]
    set per_row [expr {$fingers / $rows}]
    set result [list [list $per_row $rows]]
    set rest [expr {$fingers - $per_row * $rows}]
    if {$rest} {
        lappend result [list $rest 1]
    }
    return $result
}

proc logrex::frontend::mos_polarity {model} {
    switch -- $model {
        nfet_01v8 {return n}
        pfet_01v8 {return p}
    }
    error "logrex: frontend: model $model is no nfet_01v8 or pfet_01v8"
}

# Cells of one part; fingers is the part's share for a split shared part
proc logrex::frontend::cells_of {part name share} {
    set kind [lindex $part 0]
    switch -- $kind {
        array - moscap {
            lassign $part kind device w l fingers
            set polarity [mos_polarity [lindex [device $device] 0]]
            set total [expr {int([size $fingers])}]
            set total [expr {$share == 2 ? $total / 2 : $share == 3 ? $total - $total / 2 : $total}]
            set type [expr {$polarity eq "n" ? "nfet_array" : "pfet_array"}]
            set result {}
            set index 0
            foreach piece [split_fingers $total [option $part rows 1]] {
                lassign $piece count rows
                lappend result [list ${name}_[incr index] $type \
                    [list -w [size $w] -l [size $l] -fingers $count -multiplier $rows -dummies 1] \
                    [dict create D [list $device 0] G [list $device 1] S [list $device 2] B [list $device 3]]]
            }
            return $result
        }
        pair {
            lassign $part kind a b w l fingers
            set polarity [mos_polarity [lindex [device $a] 0]]
            set rows [option $part rows 1]
            set count [expr {int([size $fingers]) / $rows}]
            return [list [list ${name}_1 pair_interdigitated \
                [list -polarity $polarity -w [size $w] -l [size $l] -fingers $count -multiplier $rows -pattern ABAB] \
                [dict create DA [list $a 0] GA [list $a 1] S [list $a 2] B [list $a 3] DB [list $b 0] GB [list $b 1]]]]
        }
        res {
            lassign $part kind device w l segments
            set model [lindex [device $device] 0]
            if {![regexp {^res_(x?high_po)_} $model -> layer]} {
                error "logrex: frontend: $device has model $model, no high_po or xhigh_po"
            }
            set split [option $part split 1]
            set count [expr {int([size $segments]) * $split}]
            set rows [option $part rows 1]
            set length [expr {[size $l] / $split}]
            return [list [list ${name}_1 res_high_po_array \
                [list -model $layer -w [size $w] -l $length -fingers [expr {$count / $rows}] -multiplier $rows \
                    -series $count -parallel 1 -dummies 1] \
                [dict create P [list $device 0] N [list $device 1] B [list $device 2]]]]
        }
        mim {
            lassign $part kind device w l units
            set total [expr {int([size $units])}]
            set columns [expr {int(ceil(sqrt($total)))}]
            set dummies [option $part dummies 1]
            set result {}
            set index 0
            foreach piece [split_fingers $total [expr {$total / $columns}]] {
                lassign $piece count rows
                lappend result [list ${name}_[incr index] mim_array \
                    [list -w [size $w] -l [size $l] -fingers $count -multiplier $rows -dummies $dummies] \
                    [dict create TOP [list $device 0] BOT [list $device 1]]]
            }
            return $result
        }
    }
    error "logrex: frontend: unknown part kind $kind"
}

# Build a cell with its generator once; returns {bbox ports} in grid units
proc logrex::frontend::build_cell {cell type options} {
    variable folder
    variable built
    if {[info exists built($cell)]} {
        return $built($cell)
    }

    # the generator leaves the box on the saved cell's bounding box
    set drawn [logrex::cell::$type $cell {*}$options -folder $folder]
    set bbox [magic::box values]
    set out [open [file join $folder $cell.dict] w]
    puts $out $drawn
    close $out
    set ports [dict create]
    dict for {port info} [dict get $drawn ports] {
        set box {}
        foreach value [dict get $info box] {
            lappend box [units $value]
        }
        dict set ports $port [list [dict get $info layer] {*}$box]
    }
    set built($cell) [list $bbox $ports $drawn]
    return $built($cell)
}

# GEOMETRY
# Points and boxes in grid units of the top cell. A placed cell maps its
# own x to x + dx, or to dx - x when flipped.

proc logrex::frontend::place_box {box dx dy flip {vflip 0}} {
    lassign $box x1 y1 x2 y2
    if {$vflip} {
        lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2
    }
    if {$flip} {
        return [list [expr {$dx - $x2}] [expr {$y1 + $dy}] [expr {$dx - $x1}] [expr {$y2 + $dy}]]
    }
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Place of a placed cell as the arguments of place_box
proc logrex::frontend::place {cell} {
    return [list [dict get $cell dx] [dict get $cell dy] [dict get $cell flip] \
        [expr {[dict exists $cell vflip] ? [dict get $cell vflip] : 0}]]
}

proc logrex::frontend::mirror_shapes {shapes axis} {
    set result {}
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        lappend result [list $layer [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2]
    }
    return $result
}

# Metal pads and cuts of a via stack at x y from metal `from` up to metal `to`
proc logrex::frontend::stack {x y from to} {
    # half sizes of each cut as Magic draws it, and of the metal it needs
    # below and above: via1 0.26, via2 0.28, via3 0.32 um
    set cuts {1 {via1 26 32 26 32 26} 2 {via2 28 37 28 33 33} 3 {via3 32 38 32 50 50}}
    set pads [dict create]
    set shapes {}
    for {set level $from} {$level < $to} {incr level} {
        lassign [dict get $cuts $level] cut half below_x below_y above_x above_y
        lappend shapes [list $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        foreach {metal hx hy} [list $level $below_x $below_y [expr {$level + 1}] $above_x $above_y] {
            lassign [expr {[dict exists $pads $metal] ? [dict get $pads $metal] : {0 0}}] ox oy
            dict set pads $metal [list [expr {max($ox, $hx)}] [expr {max($oy, $hy)}]]
        }
    }
    dict for {metal half} $pads {
        lassign $half hx hy
        lappend shapes [list metal$metal [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
    }
    return $shapes
}

proc logrex::frontend::level {layer} {
    if {![regexp {^metal([1-5])$} $layer -> level]} {
        error "logrex: frontend: port on $layer, not on metal"
    }
    return $level
}

# PINS
# A pin is where a port of a placed cell leaves for its channel: the point
# on the port, the column of its stub and the stub's metal3 from there.

proc logrex::frontend::free {x used pitch} {
    foreach u $used {
        if {abs($x - $u) < $pitch} {
            return 0
        }
    }
    return 1
}

# Choose the stub column of a port box: inside the box if one is free,
# else on metal reaching past either end of the box, as far as reach allows
proc logrex::frontend::column {box used mirror fixed reach} {
    variable stub_pitch
    set pitch [units $stub_pitch]
    lassign $box layer x1 y1 x2 y2
    lassign $reach left right
    set margin 40
    set check [expr {$mirror eq "" ? $used : [concat $used [lmap u $used {expr {2 * $mirror - $u}}]]}]
    if {$fixed} {
        set x [expr {($x1 + $x2) / 2}]
        return [list $x [free $x $check $pitch] {}]
    }
    for {set x [expr {$x2 - $margin}]} {$x >= $x1 + $margin} {incr x -10} {
        if {[free $x $check $pitch] && ($mirror eq "" || abs(2 * $mirror - 2 * $x) >= $pitch)} {
            return [list $x 1 {}]
        }
    }
    for {set d [expr {$pitch / 2}]} {$x2 + $d <= $right || $x1 - $d >= $left} {incr d 10} {
        foreach x [list [expr {$x2 + $d}] [expr {$x1 - $d}]] {
            if {$x > $right || $x < $left} {
                continue
            }
            if {[free $x $check $pitch] && ($mirror eq "" || abs(2 * $mirror - 2 * $x) >= $pitch)} {
                set extension [expr {$x > $x2 ? [list $layer $x1 $y1 [expr {$x + 50}] $y2] : [list $layer [expr {$x - 50}] $y1 $x2 $y2]}]
                return [list $x 1 $extension]
            }
        }
    }
    return [list {} 0 {}]
}

# BANDS
# A band is placed with its lowest cell on y = 0 and its axis on x = 0;
# returns its cells {instance cell type options terminals device_nets x y flip},
# its pins {net x y} at the channel's edge of the band, its shapes and its box.

proc logrex::frontend::part_name {part} {
    return [lindex $part 1]
}

# Nets of a cell's ports, from the devices that it holds
proc logrex::frontend::port_nets {terminals rename} {
    set result [dict create]
    dict for {port terminal} $terminals {
        lassign $terminal device index
        set device [expr {$rename ? [mirror_name $device] : $device}]
        dict set result $port [lindex [device $device] 1 $index]
    }
    return $result
}

# Stub columns of a cell, less ports joined inside an array
proc logrex::frontend::columns {type nets} {
    set columns [dict size $nets]
    if {$type in {nfet_array pfet_array}} {
        foreach {a b} {S B D G} {
            if {[dict get $nets $a] eq [dict get $nets $b]} {
                incr columns -1
            }
        }
    }
    return $columns
}

# Room beside a cell too narrow for the columns of its ports
proc logrex::frontend::room {bbox type nets} {
    variable stub_pitch
    set need [expr {([columns $type $nets] + 1) * [units $stub_pitch]}]
    return [expr {max(0, $need - ([lindex $bbox 2] - [lindex $bbox 0])) + [moat $type]}]
}

# Space kept on each side of a MiM for capm.11, as the stubs beside it are
# metal3
proc logrex::frontend::moat {type} {
    return [expr {$type eq "mim_array" ? [units 2.0] : 0}]
}

proc logrex::frontend::center_cells {parts} {
    set cells {}
    foreach part $parts {
        foreach cell [cells_of $part frontend_[part_name $part] 1] {
            lappend cells [list {*}$cell [port_nets [lindex $cell 3] 0] [part_name $part]]
        }
    }
    return $cells
}

# Columns of a row of shared cells
proc logrex::frontend::center_columns {cells} {
    set count 0
    foreach cell $cells {
        incr count [expr {[columns [lindex $cell 1] [lindex $cell 4]] + 1}]
    }
    return $count
}

# Shared cells in a row across the axis with their lowest edge at y, spread
# to at least the least width
proc logrex::frontend::center_row {cells y least} {
    variable gap
    set gap_units [units $gap]
    set width 0
    foreach cell $cells {
        lassign [build_cell {*}[lrange $cell 0 2]] bbox
        incr width [expr {[lindex $bbox 2] - [lindex $bbox 0] + [room $bbox [lindex $cell 1] [lindex $cell 4]] + [moat [lindex $cell 1]] + $gap_units}]
    }
    set spread [expr {[llength $cells] ? max(0, ($least - $width) / [llength $cells]) : 0}]
    set width [expr {$width + $spread * [llength $cells]}]
    set x [expr {-($width - $gap_units) / 2}]
    set placed {}
    foreach cell $cells {
        lassign [build_cell {*}[lrange $cell 0 2]] bbox
        lassign $bbox bx1 by1 bx2 by2
        set moat [moat [lindex $cell 1]]
        incr x $moat
        set room [expr {[room $bbox [lindex $cell 1] [lindex $cell 4]] + $spread}]
        lappend placed [dict create instance [string range [lindex $cell 0] 9 end] cell [lindex $cell 0] type [lindex $cell 1] \
            options [lindex $cell 2] nets [lindex $cell 4] dx [expr {$x + $spread / 2 - $bx1}] dy [expr {$y - $by1}] flip 0 \
            side c reach [list [expr {$x - $gap_units + 100}] [expr {$x + $bx2 - $bx1 + $room + $gap_units - 100}]]]
        incr x [expr {$bx2 - $bx1 + $room + $gap_units}]
    }
    return [list $placed $width]
}

proc logrex::frontend::band {spec} {
    variable gap
    variable stub_pitch
    set gap_units [units $gap]
    set name [dict get $spec name]

    # shared cells across the axis, and a second row of them above, both
    # wide enough for the columns of the two
    set cells [center_cells [dict get $spec center]]
    set uppers [expr {[dict exists $spec upper] ? [center_cells [dict get $spec upper]] : {}}]
    set least [expr {(14 * ([center_columns $cells] + [center_columns $uppers]) * [units $stub_pitch]) / 10}]
    lassign [center_row $cells 0 [expr {$uppers eq "" ? 0 : $least}]] placed width
    set center $placed
    if {$uppers ne ""} {
        set top 0
        foreach cell $placed {
            set top [expr {max($top, [lindex [cell_box $cell] 3])}]
        }
        lassign [center_row $uppers [expr {$top + [units 2.0]}] $least] upper upper_width
        lappend placed {*}$upper
        set width [expr {max($width, $upper_width)}]
    }

    # p half from the axis outwards, each with its mirror on the n half
    set right [expr {$center eq "" ? -$gap_units / 2 : -($width - $gap_units) / 2 - $gap_units}]
    foreach part [dict get $spec half] {
        set device [part_name $part]
        set shared [expr {[mirror_name $device] eq $device}]
        set cells [cells_of $part frontend_$device [expr {$shared ? 2 : 1}]]
        set mirrors [expr {$shared ? [cells_of $part frontend_${device}_b 3] : $cells}]
        foreach cell [lreverse $cells] mirror [lreverse $mirrors] {
            lassign [build_cell {*}[lrange $cell 0 2]] bbox
            lassign $bbox bx1 by1 bx2 by2
            set vflip [option $part vflip 0]
            set room [room $bbox [lindex $cell 1] [port_nets [lindex $cell 3] 0]]
            set moat [moat [lindex $cell 1]]
            set x [expr {$right - $room - ($bx2 - $bx1)}]
            set reach [list [expr {$x - $gap_units + 100}] [expr {$right + $gap_units - 100}]]
            lappend placed [dict create instance [string range [lindex $cell 0] 9 end] cell [lindex $cell 0] \
                type [lindex $cell 1] options [lindex $cell 2] nets [port_nets [lindex $cell 3] 0] \
                dx [expr {$x - $bx1}] dy [expr {$vflip ? $by2 : -$by1}] flip 0 vflip $vflip side p reach $reach]
            lassign [build_cell {*}[lrange $mirror 0 2]] mbox
            lassign $mbox mx1 my1 mx2 my2
            lappend placed [dict create instance [regsub {_p(_\d+)$} [string range [lindex $mirror 0] 9 end] {_n\1}] cell [lindex $mirror 0] \
                type [lindex $mirror 1] options [lindex $mirror 2] nets [port_nets [lindex $mirror 3] [expr {!$shared}]] \
                dx [expr {$mx1 - $x}] dy [expr {$vflip ? $my2 : -$my1}] flip 1 vflip $vflip side n reach {} partner [expr {[llength $placed] - 1}]]
            set right [expr {$x - $gap_units - $moat}]
        }
    }
    return $placed
}

# Ring cell around the placed cells, as a placed cell of its own
proc logrex::frontend::ring {band kind placed} {
    variable ring_margin
    variable ring_width
    variable well_ring_width
    set boxes {}
    foreach cell $placed {
        lassign [build_cell [dict get $cell cell] [dict get $cell type] [dict get $cell options]] bbox
        lappend boxes [list x {*}[place_box $bbox {*}[place $cell]]]
    }
    lassign [logrex::paint::bbox $boxes] x1 y1 x2 y2
    set margin [units $ring_margin]
    set x1 [expr {$x1 - $margin}]
    set y1 [expr {$y1 - $margin}]
    set x2 [expr {$x2 + $margin}]
    set y2 [expr {$y2 + $margin}]
    set inner [list -inner_width [logrex::paint::um [expr {$x2 - $x1}]] -inner_height [logrex::paint::um [expr {$y2 - $y1}]]]
    if {$kind eq "ptap"} {
        set type ptap_ring
        set options [list {*}$inner -ring_width $ring_width]
        set nets [dict create B vss]
    } else {
        set type nwell_ring
        set options [list {*}$inner -ring_width $well_ring_width]
        set nets [dict create W vdd]
    }
    return [dict create instance ring_$band cell frontend_ring_$band type $type options $options \
        nets $nets dx $x1 dy $y1 flip 0 side c reach {}]
}

proc logrex::frontend::cell_box {cell} {
    lassign [build_cell [dict get $cell cell] [dict get $cell type] [dict get $cell options]] bbox
    return [place_box $bbox {*}[place $cell]]
}

# Height of a port's vias. A via1 is higher than a tap strip's metal1 and
# a via2 than a pair's drain bus, so each keeps to the side of its port
# away from the cell's inside, and a MiM's via3 sits at the end of its lead.
proc logrex::frontend::pin_y {port box {vflip 0}} {
    lassign $box layer x1 y1 x2 y2
    switch -- $port {
        B {return [expr {$y2 - 26}]}
        DA {return [expr {$y2 - 28}]}
        DB {return [expr {$y1 + 28}]}
        TOP {return [expr {$vflip ? $y2 + [units 1.8] : $y1 - [units 1.8]}]}
    }
    return [expr {($y1 + $y2) / 2}]
}

# Ports on small pads keep their place; ports on buses may move along them
proc logrex::frontend::fixed {port} {
    return [expr {$port in {G GA GB P N TOP}}]
}

# Ports of an array that metal1 joins inside the cell, with that metal:
# the source to the body tap at the last source column, and a diode's gate
# pad up to its drain bus
proc logrex::frontend::joins {cell ports} {
    set result [dict create]
    if {[dict get $cell type] ni {nfet_array pfet_array}} {
        return $result
    }
    set nets [dict get $cell nets]
    set place [place $cell]
    if {[dict get $nets S] eq [dict get $nets B]} {
        lassign [dict get $ports S] layer sx1 sy1 sx2 sy2
        lassign [dict get $ports B] layer bx1 by1 bx2 by2
        dict set result S [list [list metal1 {*}[place_box [list [expr {$sx2 - 46}] $by2 $sx2 $sy1] {*}$place]]]
    }
    if {[dict get $nets D] eq [dict get $nets G]} {
        lassign [dict get $ports D] layer dx1 dy1 dx2 dy2
        lassign [dict get $ports G] layer gx1 gy1 gx2 gy2
        dict set result G [list [list metal1 {*}[place_box [list $gx1 $gy2 $gx2 $dy2] {*}$place]] \
            [list metal1 {*}[place_box [list $gx1 $dy1 $dx1 $dy2] {*}$place]]]
    }
    return $result
}

# Pins of the band's cells, each {net x y shapes}; the n half's are the
# mirror of the p half's. A port joined to another inside its cell has no
# column of its own.
proc logrex::frontend::pins {placed} {
    variable stub_pitch
    set pitch [units $stub_pitch]
    set used {}
    set pins {}
    set by_cell [dict create]

    # ports to place: pads first, then buses from the shortest
    set entries {}
    set index -1
    foreach cell $placed {
        incr index
        if {[dict get $cell side] eq "n"} {
            continue
        }
        lassign [build_cell [dict get $cell cell] [dict get $cell type] [dict get $cell options]] bbox ports
        set joins [joins $cell $ports]
        foreach port [dict keys $joins] {
            set pin [list [dict get $cell nets $port] {} {} [dict get $joins $port]]
            lappend pins $pin
            dict set by_cell $index,$port $pin
        }
        dict for {port net} [dict get $cell nets] {
            if {[dict exists $joins $port]} {
                continue
            }
            set port_box [dict get $ports $port]
            set box [list [lindex $port_box 0] {*}[place_box [lrange $port_box 1 4] {*}[place $cell]]]
            set order [expr {[fixed $port] ? 0 : [lindex $box 3] - [lindex $box 1]}]
            lappend entries [list $order $index $port $net $box]
        }
    }

    foreach entry [lsort -integer -index 0 $entries] {
        lassign $entry order index port net box
        set cell [lindex $placed $index]
        set pass [fixed $port]
        set mirror [expr {[dict get $cell side] eq "p" ? 0 : ""}]
        set reach [dict get $cell reach]
        if {$reach eq ""} {
            lassign [cell_box $cell] x1 y1 x2 y2
            set reach [list $x1 $x2]
        }
        set layer [lindex $box 0]
        set vflip [lindex [place $cell] 3]
        set y [pin_y $port $box $vflip]
        set from [level $layer]
        # a pair's own guard ring closes around its metal1, so nothing
        # there may reach past the port's ends
        set ringed [expr {[dict get $cell type] in {pair_interdigitated pair_common_centroid} && $layer eq "metal1"}]
        lassign [column $box $used $mirror $pass [expr {$ringed ? [list [lindex $box 1] [lindex $box 3]] : $reach}]] x ok extension
        set shapes {}
        if {!$ok && !$pass && $ringed} {
            # a jog on metal2 at the port's height leaves over the ring
            lassign $box layer x1 y1 x2 y2
            set inside [expr {($x1 + $x2) / 2}]
            set check [expr {$mirror eq "" ? $used : [concat $used [lmap u $used {expr {-$u}}]]}]
            for {set d [expr {$pitch / 2}]} {!$ok && ($x2 + $d <= [lindex $reach 1] || $x1 - $d >= [lindex $reach 0])} {incr d 10} {
                foreach x [list [expr {$x2 + $d}] [expr {$x1 - $d}]] {
                    if {$x >= [lindex $reach 0] && $x <= [lindex $reach 1] && [free $x $check $pitch] && ($mirror eq "" || abs(2 * $x) >= $pitch)} {
                        set ok 1
                        break
                    }
                }
            }
            if {$ok} {
                lappend shapes {*}[stack $inside $y 1 2] \
                    [list metal2 [expr {min($inside, $x) - 37}] [expr {$y - 28}] [expr {max($inside, $x) + 37}] [expr {$y + 28}]]
                set from 2
            }
        }
        if {$layer eq "metal4"} {
            # the MiM's lead goes on down, for its via3 to keep capm.11
            # from the plate
            lassign $box layer x1 y1 x2 y2
            lappend shapes [expr {$vflip ? [list metal4 $x1 $y1 $x2 [expr {$y2 + [units 2.0]}]] \
                : [list metal4 $x1 [expr {$y1 - [units 2.0]}] $x2 $y2]}]
        }
        if {!$ok && $pass} {
            # a jog on metal2 takes the pad's pin off the column of
            # another, outwards from the cell where it can
            set center $x
            set steps [expr {$port in {G GA} ? {-1 -2 -3 1 2 3} : {1 -1 2 -2 3 -3}}]
            foreach step $steps {
                set x [expr {$center + $step * $pitch}]
                if {$x < [lindex $reach 0] || $x > [lindex $reach 1]} {
                    continue
                }
                set check [expr {$mirror eq "" ? $used : [concat $used [lmap u $used {expr {-$u}}]]}]
                if {[free $x $check $pitch] && ($mirror eq "" || abs(2 * $x) >= $pitch)} {
                    set ok 1
                    break
                }
            }
            if {$ok} {
                lappend shapes {*}[stack $center $y $from 2] \
                    [list metal2 [expr {min($center, $x) - 37}] [expr {$y - 28}] [expr {max($center, $x) + 37}] [expr {$y + 28}]]
                set from 2
            }
        }
        if {!$ok} {
            error "logrex: frontend: no free column for $port of [dict get $cell instance]"
        }
        if {$extension ne ""} {
            lappend shapes $extension
        }
        lappend shapes {*}[expr {$from < 3 ? [stack $x $y $from 3] : $from > 3 ? [stack $x $y 3 $from] : {}}]
        lappend used $x
        set pin [list $net $x $y $shapes]
        lappend pins $pin
        dict set by_cell $index,$port $pin
    }

    # the n half
    set index -1
    foreach cell $placed {
        incr index
        if {[dict get $cell side] ne "n"} {
            continue
        }
        set partner [dict get $cell partner]
        dict for {port net} [dict get $cell nets] {
            lassign [dict get $by_cell $partner,$port] other x y shapes
            lappend pins [list $net [expr {$x eq "" ? "" : -$x}] $y [mirror_shapes $shapes 0]]
        }
    }
    return $pins
}

# Metal2 straight between the two pins of a net that carries the divider's
# current, whose track and stubs would add to R2
proc logrex::frontend::strap {net pins} {
    variable strap_width
    set ends {}
    foreach pin $pins {
        lassign $pin name x y
        if {$name eq $net && $x ne ""} {
            lappend ends [list $x $y]
        }
    }
    if {[llength $ends] != 2 || [lindex $ends 0 1] != [lindex $ends 1 1]} {
        error "logrex: frontend: the strap of $net needs two pins at one height, found [llength $ends]"
    }
    lassign $ends a b
    set half [expr {[units $strap_width] / 2}]
    set y [lindex $a 1]
    set x1 [expr {min([lindex $a 0], [lindex $b 0]) - 37}]
    set x2 [expr {max([lindex $a 0], [lindex $b 0]) + 37}]
    return [list $net {} {} [list [list metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]]]
}

# CHANNELS
# Each net of a band gets a metal2 track in the band's channel, from its
# leftmost to its rightmost pin, or on to its spine. Supplies run the full
# width. Tracks are packed left edge first.

proc logrex::frontend::tracks {pins spines} {
    variable supplies
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {$x eq ""} {
            continue
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set result {}
    foreach net $supplies {
        if {[dict exists $spans $net]} {
            set xs [dict get $spines $net]
            lappend result [list [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]]
            dict unset spans $net
        }
    }
    set intervals {}
    dict for {net span} $spans {
        lassign $span a b
        foreach spine [expr {[dict exists $spines $net] ? [dict get $spines $net] : {}}] {
            set a [expr {min($a, $spine)}]
            set b [expr {max($b, $spine)}]
        }
        lappend intervals [list $net $a $b]
    }
    set space [expr {[units 1.2]}]
    set signal_tracks {}
    foreach interval [lsort -integer -index 1 $intervals] {
        lassign $interval net a b
        set placed 0
        for {set t 0} {$t < [llength $signal_tracks]} {incr t} {
            if {[lindex $signal_tracks $t end 2] + $space <= $a} {
                lset signal_tracks $t [concat [lindex $signal_tracks $t] [list $interval]]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend signal_tracks [list $interval]
        }
    }
    return [concat $result $signal_tracks]
}

proc logrex::frontend::track_width {track} {
    variable supplies
    variable supply_track_width
    variable track_width
    return [units [expr {[lindex $track 0 0] in $supplies ? $supply_track_width : $track_width}]]
}

proc logrex::frontend::channel_height {tracks} {
    variable channel_margin
    variable track_pitch
    variable track_width
    set height [expr {2 * [units $channel_margin]}]
    foreach track $tracks {
        incr height [expr {[track_width $track] + [units $track_pitch] - [units $track_width]}]
    }
    return $height
}

# Track centres from the band's edge outwards, at y and in direction sense
proc logrex::frontend::track_ys {tracks edge sense} {
    variable channel_margin
    variable track_pitch
    variable track_width
    set space [expr {[units $track_pitch] - [units $track_width]}]
    set y [expr {$edge + $sense * [units $channel_margin]}]
    set result {}
    foreach track $tracks {
        set width [track_width $track]
        lappend result [expr {$y + $sense * $width / 2}]
        set y [expr {$y + $sense * ($width + $space)}]
    }
    return $result
}

# SPINES
# A spine's vias meet its tracks in the channels of its bands, so its column
# keeps clear of every stub there. It must not cross a MiM's metal4 nor run
# beside another spine whose run it overlaps. A net of the p half and its
# mirror take mirrored columns.

# Run of a spine as positions of channels and bands from the bottom
proc logrex::frontend::run {layout indices} {
    set places {}
    foreach i $indices {
        set below [expr {[dict get [lindex $layout $i] spec channel] eq "below"}]
        lappend places [expr {2 * $i + ($below ? 0 : 1)}]
    }
    return [list [tcl::mathfunc::min {*}$places] [tcl::mathfunc::max {*}$places]]
}

proc logrex::frontend::spines {layout} {
    variable supplies
    variable stub_pitch
    variable spine_pitch
    set stub [expr {[units $stub_pitch] + 20}]
    set pitch [units $spine_pitch]

    # stubs and metal4 of each band
    set columns {}
    set blocks {}
    foreach band $layout {
        lappend columns [lsearch -all -inline -not [lmap pin [dict get $band pins] {lindex $pin 1}] {}]
        set boxes {}
        foreach cell [dict get $band placed] {
            if {[dict get $cell type] eq "mim_array"} {
                lassign [cell_box $cell] x1 y1 x2 y2
                lappend boxes [list [expr {$x1 - 200}] [expr {$x2 + 200}]]
            }
        }
        lappend blocks $boxes
    }

    # bands and mean column of each net
    set bands_of [dict create]
    set xs_of [dict create]
    set i 0
    foreach band $layout {
        foreach pin [dict get $band pins] {
            lassign $pin net x
            if {$net in $supplies || $x eq ""} {
                continue
            }
            dict set bands_of $net $i 1
            dict lappend xs_of $net $x
        }
        incr i
    }
    set nets {}
    dict for {net bands} $bands_of {
        if {[dict size $bands] > 1} {
            lappend nets [list $net [dict size $bands]]
        }
    }

    set taken {}
    set spines [dict create]
    foreach entry [lsort -integer -decreasing -index 1 [lsort -index 0 $nets]] {
        set net [lindex $entry 0]
        if {[dict exists $spines $net]} {
            continue
        }
        set group [list $net]
        set mirror [mirror_name $net]
        if {$mirror ne $net && [dict exists $bands_of $mirror] && [dict size [dict get $bands_of $mirror]] > 1} {
            lappend group $mirror
        }
        set xs [dict get $xs_of $net]
        set start [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set found ""
        for {set step 0} {$step < 40000 && $found eq ""} {incr step 10} {
            foreach x [list [expr {$start - $step}] [expr {$start + $step}]] {
                set ok 1
                foreach member $group sign [lrange {1 -1} 0 [llength $group]-1] {
                    set column [expr {$sign * $x}]
                    set indices [dict keys [dict get $bands_of $member]]
                    lassign [run $layout $indices] low high
                    if {[llength $group] > 1 && abs(2 * $x) < $pitch} {
                        set ok 0
                    }
                    foreach i $indices {
                        if {![free $column [lindex $columns $i] $stub]} {
                            set ok 0
                        }
                    }
                    for {set i 0} {$i < [llength $layout]} {incr i} {
                        if {2 * $i + 1 <= $low || 2 * $i >= $high} {
                            continue
                        }
                        foreach block [lindex $blocks $i] {
                            if {$column > [lindex $block 0] && $column < [lindex $block 1]} {
                                set ok 0
                            }
                        }
                    }
                    foreach other $taken {
                        lassign $other ox olow ohigh
                        if {abs($ox - $column) < $pitch && $olow <= $high && $low <= $ohigh} {
                            set ok 0
                        }
                    }
                }
                if {$ok} {
                    set found $x
                    break
                }
            }
        }
        if {$found eq ""} {
            error "logrex: frontend: no column for the spine of $net"
        }
        foreach member $group sign [lrange {1 -1} 0 [llength $group]-1] {
            set column [expr {$sign * $found}]
            dict set spines $member $column
            lappend taken [list $column {*}[run $layout [dict keys [dict get $bands_of $member]]]]
        }
    }
    return $spines
}

# TOP CELL

# Label of a port on its track from a to b at y, at the end nearer the axis.
# Keep an input's port beside the common-gate pair, since the wire between
# them adds to 1/gm and lowers the input pole
proc logrex::frontend::track_label {net y a b} {
    set x [expr {abs($a) <= abs($b) ? $a : $b}]
    list $net metal2 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
}

proc logrex::frontend::build {} {
    variable sizes
    variable devices
    variable sizes_file
    variable netlist_file
    variable folder
    variable bands
    variable supplies
    variable ports
    variable stub_width
    variable spine_pitch
    variable spine_width
    variable supply_spine_width
    variable rail_width
    variable built
    array unset built
    set sizes [logrex::sizing::read_sizes $sizes_file]
    set devices [read_netlist $netlist_file]

    # BANDS AND PINS
    set layout {}
    foreach spec $bands {
        set placed [band $spec]
        if {[dict exists $spec ring]} {
            lappend placed [ring [dict get $spec name] [dict get $spec ring] $placed]
        }
        set pins [pins $placed]
        foreach net [expr {[dict exists $spec straps] ? [dict get $spec straps] : {}}] {
            lappend pins [strap $net $pins]
        }
        set boxes {}
        foreach cell $placed {
            lappend boxes [list x {*}[cell_box $cell]]
        }
        foreach pin $pins {
            lappend boxes {*}[lindex $pin 3]
        }
        lappend layout [dict create spec $spec placed $placed pins $pins box [logrex::paint::bbox $boxes]]
    }

    # SPINES
    # Nets of more than one band rise on metal4 near their pins, the
    # supplies in the margins on both sides
    set spines [spines $layout]
    set widths [dict create]
    dict for {net xs} $spines {
        dict set widths $net [units $spine_width]
    }
    set core_left 0
    set core_right 0
    foreach band $layout {
        lassign [dict get $band box] x1 y1 x2 y2
        set core_left [expr {min($core_left, $x1)}]
        set core_right [expr {max($core_right, $x2)}]
    }
    dict for {net xs} $spines {
        set core_left [expr {min($core_left, $xs - 200)}]
        set core_right [expr {max($core_right, $xs + 200)}]
    }
    set pitch [units $spine_pitch]
    set wide [units $supply_spine_width]
    set next(left) [expr {$core_left - $pitch}]
    set next(right) [expr {$core_right + $pitch}]
    foreach net $supplies {
        set xs {}
        foreach side {left right} sense {-1 1} {
            set x [expr {$next($side) + $sense * ($wide / 2)}]
            lappend xs $x
            set next($side) [expr {$x + $sense * ($wide / 2 + $pitch)}]
        }
        dict set spines $net $xs
        dict set widths $net $wide
    }

    # CHANNELS AND HEIGHTS
    set y 0
    set band_space [units 1.0]
    set shapes {}
    set track_places [dict create]
    set placements {}
    foreach band $layout {
        set spec [dict get $band spec]
        set tracks [tracks [dict get $band pins] $spines]
        set height [channel_height $tracks]
        lassign [dict get $band box] bx1 by1 bx2 by2
        puts "band [dict get $spec name], [logrex::paint::um [expr {$bx2 - $bx1}]] x [logrex::paint::um [expr {$by2 - $by1}]] um, channel of [llength $tracks] tracks [logrex::paint::um $height] um high"
        if {[dict get $spec channel] eq "below"} {
            set dy [expr {$y + $height - $by1}]
            set ys [track_ys $tracks [expr {$by1 + $dy}] -1]
            set clear 0
            foreach cell [dict get $band placed] {
                set clear [expr {max($clear, [moat [dict get $cell type]])}]
            }
            set y [expr {$by2 + $dy + $band_space + $clear}]
        } else {
            set dy [expr {$y - $by1}]
            set ys [track_ys $tracks [expr {$by2 + $dy}] 1]
            set y [expr {$by2 + $dy + $height + $band_space}]
        }

        # cells
        foreach cell [dict get $band placed] {
            lappend placements [dict replace $cell dy [expr {[dict get $cell dy] + $dy}] band [dict get $spec name]]
        }

        # tracks
        set track_of [dict create]
        foreach track $tracks track_y $ys {
            set half [expr {[track_width $track] / 2}]
            foreach interval $track {
                lassign $interval net a b
                dict set track_of $net $track_y
                lappend shapes [list metal2 [expr {$a - 60}] [expr {$track_y - $half}] [expr {$b + 60}] [expr {$track_y + $half}]]
                dict lappend track_places $net [list $track_y $a $b]
                foreach x [expr {[dict exists $spines $net] ? [dict get $spines $net] : {}}] {
                    # the metal3 of a via pair alone needs m3.6's area
                    lappend shapes {*}[stack $x $track_y 2 4] [list metal3 [expr {$x - 50}] [expr {$track_y - 50}] [expr {$x + 50}] [expr {$track_y + 50}]]
                }
            }
        }

        # pins and stubs
        set half [expr {[units $stub_width] / 2}]
        foreach pin [dict get $band pins] {
            lassign $pin net x pin_y pin_shapes
            lappend shapes {*}[logrex::paint::transform $pin_shapes none 0 $dy]
            if {$x eq ""} {
                continue
            }
            set pin_y [expr {$pin_y + $dy}]
            set track_y [dict get $track_of $net]
            lappend shapes [logrex::paint::rect metal3 [expr {$x - $half}] $pin_y [expr {$x + $half}] $track_y]
            lappend shapes {*}[stack $x $track_y 2 3]
        }
    }

    # spines
    dict for {net xs} $spines {
        set ys [lmap place [dict get $track_places $net] {lindex $place 0}]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 100}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 100}]
        set half [expr {[dict get $widths $net] / 2}]
        foreach x $xs {
            lappend shapes [list metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
        }
    }

    # SUPPLY RAILS
    # Each supply's two spines meet a metal5 rail that carries its port on
    # the axis, so the halves see the supply through equal metal; fed from
    # one spine, the other side's sources sat millivolts away and the
    # outputs read an offset of 24 uA
    set rails [dict create]
    foreach net $supplies {
        set ys [lmap place [dict get $track_places $net] {lindex $place 0}]
        set y [expr {$net eq "vss" ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
        lassign [dict get $spines $net] left right
        set half [units [expr {$rail_width / 2}]]
        lappend shapes [list metal5 [expr {$left - $half}] [expr {$y - $half}] [expr {$right + $half}] [expr {$y + $half}]]
        foreach x [list $left $right] {
            lappend shapes [list via4 [expr {$x - 118}] [expr {$y - 118}] [expr {$x + 118}] [expr {$y + 118}]]
        }
        dict set rails $net $y
    }

    # EMIT
    magic::addpath $folder
    logrex::paint::open_cell frontend
    foreach cell $placements {
        lassign [cell_box $cell] x1 y1
        magic::box values $x1 $y1 $x1 $y1
        lassign [place $cell] dx dy flip vflip
        magic::getcell [dict get $cell cell] [lindex {0 h v 180} [expr {$flip + 2 * $vflip}]]
        magic::identify [dict get $cell instance]
    }
    logrex::paint::emit $shapes

    # ports on a spine, or else on the track
    set labels {}
    foreach net $ports {
        if {[dict exists $rails $net]} {
            set y [dict get $rails $net]
            lappend labels [list $net metal5 -100 [expr {$y - 100}] 100 [expr {$y + 100}]]
        } elseif {[dict exists $spines $net]} {
            set x [lindex [dict get $spines $net] 0]
            set ys [lmap place [dict get $track_places $net] {lindex $place 0}]
            set y [tcl::mathfunc::min {*}$ys]
            lappend labels [list $net metal4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]]
        } elseif {[dict exists $track_places $net]} {
            lassign [lindex [dict get $track_places $net] 0] y a b
            lappend labels [track_label $net $y $a $b]
        } else {
            error "logrex: frontend: port $net has no wire"
        }
    }
    logrex::paint::ports $labels
    logrex::paint::save_cell frontend $folder

    # the cell's parts for make check-layout
    set out [open [file join $folder frontend.dict] w]
    set list {}
    foreach cell $placements {
        lappend list [dict create instance [dict get $cell instance] cell [dict get $cell cell] \
            type [dict get $cell type] options [dict get $cell options] band [dict get $cell band] \
            flip [dict get $cell flip] vflip [lindex [place $cell] 3] box [logrex::paint::box_um [list x {*}[cell_box $cell]]]]
    }
    puts $out [list name frontend cells $list]
    close $out
    magic::load frontend
    magic::select top cell
    lassign [magic::box values] x1 y1 x2 y2
    set width [logrex::paint::um [expr {$x2 - $x1}]]
    set height [logrex::paint::um [expr {$y2 - $y1}]]
    puts "built frontend, $width x $height um, [expr {round($width * $height)}] um2"
}

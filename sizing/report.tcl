# REPORT

# A value with an SI prefix and three significant digits
proc logrex::sizing::si {value unit} {
    set magnitude [expr {abs($value)}]
    if {$magnitude == 0} {
        return "0 $unit"
    }
    foreach {scale prefix} {1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 µ 1e-9 n 1e-12 p 1e-15 f} {
        if {$magnitude >= $scale * 0.9995} {
            break
        }
    }
    set scaled [expr {$value / $scale}]
    set digits [expr {abs($scaled) >= 100 ? 0 : (abs($scaled) >= 10 ? 1 : 2)}]
    return "[format %.${digits}f $scaled] ${prefix}$unit"
}

proc logrex::sizing::row {cells} {
    return "| [join $cells { | }] |"
}

# The checks of the report, each {text pass}: every row the model predicts
# at the corners of the full evaluation, and the trims, the common-mode
# loop and the saturation margins at every corner of the balances, each
# corner named in corners
proc logrex::sizing::checks {limits results balances corners} {
    set checks {}
    set reserve [spec $limits supply_reserve max]
    foreach r $results {
        set name [dict get $r name]
        set budget [budget_check [dict get $r totals] $reserve]
        lappend checks [list "$name [dict get $budget mode] mode, the larger, draws [si [dict get $budget total] A], limit [si $reserve A]" \
            [dict get $budget pass]]
        foreach cs {1p 2p} {
            set ac [dict get $r ac $cs]
            set bandwidth [dict get $ac amplifier bandwidth]
            set minimum [spec $limits bandwidth min]
            lappend checks [list "$name C_s $cs bandwidth [si $bandwidth Hz], limit [si $minimum Hz]" [expr {$bandwidth >= $minimum}]]
            set peaking [dict get $ac amplifier peaking]
            lappend checks [list "$name C_s $cs peaking [format %.2f $peaking] dB, limit [spec $limits peaking max] dB" [expr {$peaking <= [spec $limits peaking max]}]]
            set gain [dict get $ac amplifier gain]
            lappend checks [list "$name C_s $cs gain [format %.3f $gain]" [expr {$gain >= [spec $limits gain min] && $gain <= [spec $limits gain max]}]]
            set gain [dict get $ac bypass gain]
            lappend checks [list "$name C_s $cs bypass gain [format %.3f $gain]" [expr {$gain >= [spec $limits gain_bypass min] && $gain <= [spec $limits gain_bypass max]}]]
        }
        set noise [dict get $r noise total]
        lappend checks [list "$name noise [si $noise A], limit [si [spec $limits noise max] A]" [expr {$noise <= [spec $limits noise max]}]]
        foreach {key row} {thd_input thd_input thd_unipolar thd_input_unipolar thd_amplifier thd_amplifier} {
            set value [dict get $r $key value]
            set mark [expr {[dict get $r $key bound] eq "above" ? "at least " : ""}]
            set minimum [spec $limits $row min]
            lappend checks [list "$name $row $mark[si $value A], limit [si $minimum A]" [expr {$value >= $minimum}]]
        }
        set bias [dict get $r bypass_bias]
        set peak [spec $limits thd_input_unipolar min]
        lappend checks [list "$name bypass sink bias [si $bias A] over a one-way peak of [si $peak A]" [expr {$bias > $peak}]]
    }
    return [concat $checks [range_checks $balances] [saturation_checks $corners $balances]]
}

namespace eval logrex::sizing {
    variable saturation_prefix logrex:sizing:saturation:
}

# The saturation margin of every device that must stay saturated at every
# corner, each {text pass name} with name DEVICE:CORNER for pending rows
proc logrex::sizing::saturation_checks {corners balances} {
    variable saturated
    set margins [dict create]
    foreach b $balances {
        dict set margins [dict get $b name] [dict get $b saturation]
    }
    set checks {}
    foreach corner $corners {
        if {![dict exists $margins $corner]} {
            error "logrex: sizing: no saturation margins at corner $corner"
        }
        foreach device $saturated {
            if {![dict exists $margins $corner $device]} {
                error "logrex: sizing: no saturation margin of $device at $corner"
            }
            set margin [dict get $margins $corner $device]
            if {![string is double -strict $margin]} {
                error "logrex: sizing: the saturation margin of $device at $corner is '$margin', not a number"
            }
            lappend checks [list "$corner $device saturation margin [si $margin V]" [expr {$margin > 0}] $device:$corner]
        }
    }
    return $checks
}

# The logrex:sizing:saturation: keys of a pending file
proc logrex::sizing::saturation_pending {path} {
    variable saturation_prefix
    pending_keys $path $saturation_prefix sizing
}

# The checks against the pending keys, as {results lines failed}: each
# result {text state} with state pass, MISS or open, and the lines to print;
# only a check with a name can be open, and a key under which no check
# misses fails
proc logrex::sizing::judge_checks {checks keys} {
    variable saturation_prefix
    set results {}
    set lines {}
    set missed 0
    set open 0
    set used {}
    foreach check $checks {
        lassign $check text pass name
        if {$pass} {
            lappend results [list $text pass]
            continue
        }
        set covered 0
        if {$name ne ""} {
            foreach key $keys {
                if {[pending_covers $key $saturation_prefix $name]} {
                    set covered 1
                    lappend used $key
                }
            }
        }
        if {$covered} {
            lappend results [list $text open]
            lappend lines "sizing: OPEN $text"
            incr open
        } else {
            lappend results [list $text MISS]
            lappend lines "sizing: MISS $text"
            incr missed
        }
    }
    set stale 0
    foreach key $keys {
        if {$key ni $used} {
            lappend lines "sizing: nothing misses under the pending row $key, and a row under which nothing fails must be removed"
            incr stale
        }
    }
    lappend lines "sizing: [llength $checks] checks, $missed missed, $open open"
    list $results $lines [expr {$missed > 0 || $stale > 0}]
}

# The least margin over the corners of each trim and of the common-mode
# loop in each mode, and of the output device's current in bypass, each
# {text pass}
proc logrex::sizing::range_checks {balances} {
    set checks {}
    foreach mode {amplifier bypass} {
        set trims {}
        set loops {}
        foreach b $balances {
            set name [dict get $b name]
            set m [dict get $b $mode]
            lassign [need_margins [dict get $m need] [dict get $m sigma] [dict get $m low] [dict get $m high]] below above
            lappend trims [list "$name, [expr {$below < $above ? "below" : "above"}]" [expr {min($below, $above)}]]
            set loop [dict get $m loop]
            lappend loops [list "$name, [expr {[dict get $loop below] < [dict get $loop above] ? "below" : "above"}]" \
                [expr {min([dict get $loop below], [dict get $loop above])}]]
        }
        lassign [worst $trims] where margin
        lappend checks [list "$mode trim need with three sigma inside its range at [llength $balances] corners, least margin [si $margin A] at $where" [expr {$margin >= 0}]]
        lassign [worst $loops] where margin
        lappend checks [list "$mode common-mode loop room for the [si $logrex::sizing::cm_step A] step with three sigma at [llength $balances] corners, least [si $margin A] at $where" [expr {$margin >= 0}]]
    }
    set outputs {}
    foreach b $balances {
        set current [dict get $b bypass ioutput]
        if {![string is double -strict $current]} {
            error "logrex: sizing: the output device current in bypass at [dict get $b name] is '$current', not a number"
        }
        lappend outputs [list [dict get $b name] [expr {$current - $logrex::sizing::least_output}]]
    }
    lassign [worst $outputs] where margin
    lappend checks [list "bypass output device current at least [si $logrex::sizing::least_output A] at [llength $balances] corners, least margin [si $margin A] at $where" [expr {$margin >= 0}]]
    return $checks
}

proc logrex::sizing::report_text {sizes limits results balances checks faults wiring} {
    set corners {}
    foreach r $results {
        lappend corners [dict get $r name]
    }
    set tt [lindex $results 0]
    set lines {}
    lappend lines "Generated by make sizing, sizing/frontend.tcl over the tables of sizing/gmid.spice. Do not edit." ""
    lappend lines "# Front-end sizing report" ""
    lappend lines "Each corner runs with its own iref, and every mirrored current follows it," \
        "each taken at its own drain voltage from the drain tables. The output current" \
        "servo holds the common-mode loop's current at its set point, so each output" \
        "device carries the output sources plus that set point and follows iref as well." ""

    # Sizes
    variable sections
    lappend lines "## Sizes" "" "Widths and lengths in µm, fingers and segments for each side." "" \
        [row {parameter value "what it sizes"}] [row {--- --- ---}]
    foreach {title names} $sections {
        foreach {name about} $names {
            lappend lines [row [list $name [format %g [dict get $sizes $name]] $about]]
        }
    }
    lappend lines ""

    # Branch currents
    lappend lines "## Supply current" ""
    set header {branch}
    foreach mode {amplifier bypass} {
        foreach corner $corners {
            lappend header "$mode $corner"
        }
    }
    lappend lines [row $header] [row [lrepeat [llength $header] ---]]
    foreach branch [dict keys [dict get $tt branches amplifier]] {
        set cells [list [string map {_ { }} $branch]]
        foreach mode {amplifier bypass} {
            foreach r $results {
                lappend cells [si [dict get $r branches $mode $branch] A]
            }
        }
        lappend lines [row $cells]
    }
    set cells {total}
    foreach mode {amplifier bypass} {
        foreach r $results {
            lappend cells "**[si [dict get $r totals $mode] A]**"
        }
    }
    lappend lines [row $cells] "" \
        "The limit is [si [spec $limits supply_reserve max] A] in each mode. iref itself comes from the bench's source, not from vdd." ""

    # Bias
    lappend lines "## Bias and headroom" "" [row [concat {figure} $corners]] [row [lrepeat [expr {[llength $corners] + 1}] ---]]
    foreach {key label unit} {isink "sink, each side" A iboost "boost, each side, into ytail" A \
            iboost_bypass "boost in bypass, each side, into the input node" A \
            ifeedback "tail on ytail, both sides" A ix "x sources, each side" A \
            ioutput "output device, each side" A ioutput_bypass "output device in bypass, each side" A \
            ir1 "R1 current" A ir1_bypass "R1 current in bypass" A \
            vin "input node" V vin_bypass "input node in bypass" V vcg "common-gate bias" V \
            vx "x node" V vy "y node" V vy_bypass "y node in bypass" V \
            vytail "ytail" V vytail_bypass "ytail in bypass" V vps "steered source's drain ps" V \
            vps_bypass "ps in bypass" V vg "output device gate" V vg_bypass "output device gate in bypass" V \
            vservo "servo node" V vservo_bypass "servo node in bypass" V r1 R1 Ω r2 R2 Ω} {
        set cells [list $label]
        foreach r $results {
            lappend cells [si [dict get $r $key] $unit]
        }
        lappend lines [row $cells]
    }
    lappend lines ""

    # Saturation margins
    variable saturated
    set names [lmap b $balances {dict get $b name}]
    lappend lines "## Saturation margin at every corner" "" \
        "A margin is the device's V_DS less its saturation voltage, 2 / (gm/Id) at the largest gm/Id that" \
        "the drain table of its corner holds over V_DS at its V_GS, which triode lowers, and no less than" \
        "the table's first V_DS, 0.1 V in sizing/drain.spice. Its V_GS is the one with which it carries its" \
        "current at its V_DS, so a source above the body counts as one at the body with the same overdrive." \
        "A device that works in both modes takes the lesser margin." "" \
        [row [concat device $names]] [row [lrepeat [expr {[llength $names] + 1}] ---]]
    foreach device $saturated {
        set cells [list [string map {_ { }} $device]]
        foreach b $balances {
            lappend cells [si [dict get $b saturation $device] V]
        }
        lappend lines [row $cells]
    }
    set copy [worst [lmap b $balances {list [dict get $b name] [dict get $b saturation copy]}]]
    lappend lines "" "The copy device under vcg, whose drain the steering diode holds, is no check, since its sink" \
        "sets its current in triode as well; its least margin is [si [lindex $copy 1] V] at [lindex $copy 0]." ""

    # Wiring
    lappend lines "## Wiring budget" "" \
        "Each net carries the capacitance to ground that the floorplan's wire will add, width times the" \
        "area capacitance plus twice the perimeter and twice the sidewall capacitance of the kit's Magic" \
        "technology file, a neighbour on each side counted as ground. Every node capacitance below holds it," \
        "and \`make wired\` runs the ac, switch and servo testbenches with it on the schematic's subcircuit." "" \
        {*}$wiring ""

    # Bandwidth
    lappend lines "## Input pole and bandwidth" "" \
        "The input pole is g_m/(2π(2C_s + C_node)) with g_m the pair's gm + gmb. The closed loop's pole is" \
        "A_f/(2π·R1·C_c), with A_f the output follower's gain into R2. Bandwidth, peaking and gain come from" \
        "the nodal model of one half, the common-gate pair, the x node with the Miller capacitor, the gain" \
        "stage, the follower into the divider and the output into half of the 1 kΩ load." "" \
        [row {corner C_s "input pole" "loop pole" "bandwidth" "peaking (dB)" "gain" "bypass bandwidth" "bypass gain"}] \
        [row [lrepeat 9 ---]]
    foreach r $results {
        foreach cs {1p 2p} {
            set ac [dict get $r ac $cs]
            set cs [string map {1p "1 pF" 2p "2 pF"} $cs]
            lappend lines [row [list [dict get $r name] "$cs" [si [dict get $ac input_pole] Hz] [si [dict get $r loop_pole] Hz] \
                [si [dict get $ac amplifier bandwidth] Hz] [format %.2f [dict get $ac amplifier peaking]] \
                [format %.3f [dict get $ac amplifier gain]] [si [dict get $ac bypass bandwidth] Hz] \
                [format %.3f [dict get $ac bypass gain]]]]
        }
    }
    lappend lines "" "C_node is [si [dict get $tt cnode] F], C_x [si [dict get $tt cx] F] and C_out [si [dict get $tt cout] F] at tt, with junctions estimated from the kit's cj." \
        "The bandwidth row is [si [spec $limits bandwidth min] Hz] at C_s 1 and 2 pF." ""

    # Noise
    lappend lines "## Noise" "" \
        "Input-referred from 1 kHz to 100 MHz in amplifier mode at C_s 2 pF, by the seed's expression (4) in MOS form." "" \
        [row {corner "common-gate pair" "sink and x sources" "R1" "output sources" "total"}] [row [lrepeat 6 ---]]
    foreach r $results {
        set noise [dict get $r noise]
        lappend lines [row [list [dict get $r name] [si [dict get $noise common_gate] A] [si [dict get $noise sources] A] \
            [si [dict get $noise resistors] A] [si [dict get $noise output] A] "**[si [dict get $noise total] A]**"]]
    }
    lappend lines "" "The noise row is [si [spec $limits noise max] A]." ""

    # Distortion and range
    lappend lines "## Largest input at 1% THD and dynamic range" "" \
        "Bypass mode integrates both input nodes at 10 MHz with the pair's current from the table, C_s 2 pF." \
        "Amplifier mode takes the output current as ten times the input until the weaker output device" \
        "runs out of bias or the stronger one reaches its ceiling, where its gate needs the gain node" \
        "above the load's saturation edge, 2 / (gm/Id) under vdd. A figure marked ≥ is the largest" \
        "amplitude tried." "" \
        [row {corner "bypass sink bias" "output device ceiling" "bypass, bipolar" "bypass, one way" "amplifier, one way" "dynamic range"}] [row [lrepeat 7 ---]]
    foreach r $results {
        set cells [list [dict get $r name] [si [dict get $r bypass_bias] A] [si [dict get $r ceiling] A]]
        foreach key {thd_input thd_unipolar thd_amplifier} {
            set figure [dict get $r $key]
            set mark [expr {[dict get $figure bound] eq "above" ? "≥ " : ""}]
            lappend cells "$mark[si [dict get $figure value] A]"
        }
        set smaller [expr {min([dict get $r thd_input value], [dict get $r thd_unipolar value])}]
        set range [expr {$smaller / (2 * sqrt(2) * [dict get $r noise total])}]
        lappend cells "[format %.0f $range] ([format %.1f [expr {20 * log10($range)}]] dB)"
        lappend lines [row $cells]
    }
    lappend lines "" "The rows are [si [spec $limits thd_input min] A], [si [spec $limits thd_input_unipolar min] A] and [si [spec $limits thd_amplifier min] A]. The dynamic-range goal is 316.23 (50 dB)." ""

    # Loops
    lappend lines "## Common-mode loop and servo" "" \
        "The servo's crossover is its loop gain from the servo node through the trims, the output" \
        "currents and the replica on cmfb over the servo's MiM. The trims move the x sources and the" \
        "output sources together in both modes, and the tail on ytail holds the sum of both R2 currents," \
        "so the cm sources take what both add once in either mode. R_z in series with the MiM puts a zero" \
        "near the crossover, whose phase lead damps the servo against the pole of the xbias node." "" \
        [row {corner "loop crossover" "cmfb pole" "servo crossover, amplifier" "servo crossover, bypass" "servo zero"}] [row [lrepeat 6 ---]]
    foreach r $results {
        lappend lines [row [list [dict get $r name] [si [dict get $r cm_crossover] Hz] [si [dict get $r cm_pole] Hz] \
            [si [dict get $r servo_crossover amplifier] Hz] [si [dict get $r servo_crossover bypass] Hz] [si [dict get $r servo_zero] Hz]]]
    }
    lappend lines ""

    # Trims and loop at every corner
    lappend lines "## Trims and common-mode loop at every corner" "" \
        "Every mirrored current is taken at its own drain voltage. The need is the current that the" \
        "servo must add to the x sources and the output sources together, T0/2 + B + S less the set point" \
        "and both sources, against the trims at their centre, where each trim device's gate sits at" \
        "nbias, the same in both modes but for each mode's drain voltages. The range runs from the" \
        "servo node at the saturation edge of the mirror that sinks into it to the edge of the replica" \
        "that sources into it. Sigma is the bias chains' mismatch, each device's share scaled by gm/Id" \
        "over the square root of its area from mirror_ratio_sigma of mirror_m (2.81% over 30 samples at" \
        "tt) and, for pfets, by the kit's ratio of pfet to nfet threshold mismatch. A margin is the distance" \
        "from the need with three sigma to the nearer end of the range." "" \
        [row {corner mode need "3 sigma" "range" "margin" "loop current" "loop maximum" "room below" "room above"}] \
        [row [lrepeat 10 ---]]
    foreach b $balances {
        foreach mode {amplifier bypass} {
            set m [dict get $b $mode]
            lassign [need_margins [dict get $m need] [dict get $m sigma] [dict get $m low] [dict get $m high]] below above
            set loop [dict get $m loop]
            lappend lines [row [list [dict get $b name] $mode [si [dict get $m need] A] [si [expr {3 * [dict get $m sigma]}] A] \
                "[si [dict get $m low] A] to [si [dict get $m high] A]" [si [expr {min($below, $above)}] A] \
                [si [dict get $loop current] A] [si [dict get $loop maximum] A] [si [dict get $loop below] A] [si [dict get $loop above] A]]]
        }
    }
    lappend lines "" "The loop's room is the distance from its current, less three sigma of the servo's set point" \
        "([si [expr {3 * [dict get [lindex $balances 0] setpoint_sigma]}] A] at [dict get [lindex $balances 0] name]), to either end of its range, less the" \
        "[si $logrex::sizing::cm_step A] step that the cm_overshoot testbench injects into each output." ""

    # Output device in bypass
    set rows {}
    set short 0
    foreach b $balances {
        set y [dict get $b bypass]
        set margin [expr {[dict get $y ioutput] - $logrex::sizing::least_output}]
        set spread [expr {3 * [dict get $y output_sigma]}]
        lappend rows [row [list [dict get $b name] [si [dict get $y ioutput] A] [si $spread A] [si $margin A] [si [expr {$margin - $spread}] A]]]
        incr short [expr {$margin < $spread}]
    }
    lappend lines "## Output device in bypass" "" \
        "In bypass the output device carries T0/2 - X, the output sources' surplus over M_byp, and keeps" \
        "the amplifier alive for the way back. Its sigma is one side's: the tail, the steered and static" \
        "x sources with the servo's share of the common need, the static part's difference between the" \
        "sides through R1 and the gain stages' offset at x, both split over the two R2 at ytail. The margin" \
        "is its current less [si $logrex::sizing::least_output A], which the design holds at every corner. Three sigma" \
        "beneath it would take the supply current past its reserve, and the margin less three sigma is" \
        "below zero at $short corners of [llength $balances]." "" \
        [row {corner current "3 sigma" margin "margin less three sigma"}] [row [lrepeat 5 ---]] {*}$rows ""

    # Mirrors at their drain voltages
    set b [lindex $balances 0]
    set a [dict get $b amplifier]
    lappend lines "## Mirrors at their drain voltages" "" \
        "At [dict get $b name] in amplifier mode, against the fingers times the current of a finger of the" \
        "diode that each mirrors." "" [row {device "drain voltage" "fingers times the diode's finger" current}] [row [lrepeat 4 ---]]
    set unit [expr {[dict get $b iref] / [dict get $sizes bias_fingers]}]
    set xunit [expr {[dict get $b xcentre diode] / [dict get $sizes xbias_fingers]}]
    set ounit [expr {[dict get $b ocentre diode] / [dict get $sizes obias_fingers]}]
    set wide [expr {[dict get $sizes tail_feedback_w] / [dict get $sizes unit_n_w]}]
    foreach {label drain nominal current} [list \
            "sink" [dict get $a vin] [expr {[dict get $sizes sink_fingers] * $unit}] [dict get $a isink] \
            "boost" [dict get $a vytail] [expr {[dict get $sizes boost_fingers] * $unit}] [dict get $a iboost] \
            "tail on ytail" [dict get $a vytail] [expr {[dict get $sizes tail_feedback_fingers] * $wide * $unit}] \
                [dict get $a ifeedback] \
            "static x source" [dict get $a vx] [expr {[dict get $sizes xsource_fingers] * $xunit}] [dict get $a ixsource] \
            "steered x source" [dict get $a vps] [expr {[dict get $sizes psource_fingers] * $xunit}] [dict get $a ipsource] \
            "output source" [dict get $b vocm] [expr {[dict get $sizes source_fingers] * $ounit}] [dict get $b ifixed]] {
        lappend lines [row [list $label [si $drain V] [si $nominal A] [si $current A]]]
    }
    lappend lines ""

    # Planned faults
    lappend lines "## Planned faults" "" \
        "Two faults of the specification move figures that this model predicts. Both are evaluated at tt." ""
    dict with faults {}
    lappend lines [row {fault figure predicted row}] [row [lrepeat 4 ---]] \
        [row [list "compensation MiM four times larger" "bandwidth at C_s 2 pF" [si [dict get $mim ac 2p amplifier bandwidth] Hz] \
            "≥ [si [spec $limits bandwidth min] Hz]"]] \
        [row [list "master bias mirror doubled" "amplifier-mode supply current" [si [dict get $mirror totals amplifier] A] \
            "≤ [si [spec $limits supply_current max] A]"]] ""

    # Checks
    lappend lines "## Checks" "" [row {check result}] [row {--- ---}]
    foreach check $checks {
        lassign $check text state
        lappend lines [row [list $text $state]]
    }
    return "[join $lines \n]\n"
}

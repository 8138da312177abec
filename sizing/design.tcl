# DESIGN

namespace eval logrex::sizing {
    # Currents at tt with 10 uA of iref, per side where a side has one.
    # output is the output device's in amplifier mode, sink plus boost plus
    # what it keeps in bypass, ir1 R1's, and pair the current that sizes
    # the common-gate pair and its replica, the sink's before the boost
    # took part of it.
    variable currents {
        iref 10e-6 unit 5e-6 sink 260e-6 boost 105e-6 output 390e-6 ir1 15e-6 pair 300e-6
        output_cm 45e-6 gain 40e-6 load 50e-6 tail 20e-6 cg_bias 10e-6 pbias 10e-6
        xbias 20e-6 obias 20e-6 vref 5e-6 servo 5e-6
    }

    # Inversion levels and targets that the sizes follow
    variable targets {
        cg_gm_id 17 sink_gm_id 11 pfet_gm_id 9 output_gm_id 16.5 gain_gm_id 20
        cm_gm_id 14 vin 0.3 loop_pole 515e6 nulling 14.3e3
        output_cm 1.0 vdd 1.8 servo_zero 17e6
    }

    # Room the design leaves beyond each trim's need and three sigma
    variable trim_room 1.1
}

proc logrex::sizing::grid {value step} {
    expr {round(ceil($value / $step - 1e-9) * $step * 1000) / 1000.0}
}

proc logrex::sizing::even {value} {
    set count [expr {int(ceil($value - 1e-9))}]
    expr {$count % 2 ? $count + 1 : $count}
}

# Every size of the front end: the devices at tt, then the output sources
# for the output device's least current in bypass, the tail for R1's
# current, the x trim for the servo's widest need and the steered x
# sources to centre that need, at every corner with three sigma of mismatch
proc logrex::sizing::design {tables drain kit corners slopes} {
    set s [design_tt $tables $kit]
    set seen [list $s]
    for {set round 0} {$round < 12} {incr round} {
        set s [centre_trims $s $drain $kit $corners $slopes]
        # A return to an earlier state is the centring's rounding flipping
        # between sizes a finger apart, so the first of them is taken
        set earlier [lsearch -exact $seen $s]
        if {$earlier >= 0} {
            return [lindex $seen $earlier]
        }
        lappend seen $s
    }
    error "logrex: sizing: the trims found no stable size in 12 rounds"
}

# One round. The output sources take the fingers that lift the output
# device's current in bypass to its least at the worst corner, since the
# servo then takes as much off the x sources. The tail takes the fingers
# that give R1 its current at the first corner, T0/2 = S + I_R1 + the
# bypass current. The x trim takes the fingers that the servo's widest
# need asks for, and the steered x sources shift by whole fingers to
# centre the need of both modes, moved by what the other changes add.
proc logrex::sizing::centre_trims {sizes drain kit corners slopes} {
    variable trim_room
    variable currents
    variable least_output
    set entries {}
    set sources ""
    foreach corner $corners {
        set values [kit_values $kit [corner_values $corner]]
        set b [bias $sizes [dict get $drain [dict get $corner name]] $corner $values $slopes]
        foreach mode {amplifier bypass} {
            set m [dict get $b $mode]
            lappend entries [list [dict get $m need] [expr {3 * [dict get $m sigma]}] [dict get $m low] \
                [dict get $m xratio] [dict get $b xcentre trim]]
        }
        set y [dict get $b bypass]
        set spare [expr {[dict get $y ioutput] - $least_output}]
        set finger [expr {[dict get $y ifixed] / [dict get $sizes source_fingers]}]
        set wanted [expr {int(ceil(-$spare / $finger - 1e-9))}]
        if {$sources eq "" || $wanted > $sources} {
            set sources $wanted
        }
        if {![info exists first]} {
            set first $b
        }
    }

    # A finger's current at the first corner steps the other changes
    set a [dict get $first amplifier]
    set y [dict get $first bypass]
    set step [expr {[dict get $a ipsource] / [dict get $sizes psource_fingers]}]
    set source_current [expr {$sources * [dict get $a ifixed] / [dict get $sizes source_fingers]}]
    set finger [expr {[dict get $a ifeedback] / [dict get $sizes tail_feedback_fingers]}]
    set wanted [expr {2 * ([dict get $a isink] + [dict get $currents ir1] + [dict get $y ioutput] + $source_current)}]
    set feedback [expr {max(1, round($wanted / $finger))}]
    set added [expr {($feedback - [dict get $sizes tail_feedback_fingers]) * $finger / 2 - $source_current}]

    set centre [needs_centre $entries]
    set fingers [dict get $sizes trim_fingers]
    set widest 0.0
    foreach entry $entries {
        lassign $entry need spread low
        set wanted [expr {$trim_room * (abs($need - $centre) + $spread)}]
        set widest [expr {max($widest, $wanted / -$low * $fingers)}]
    }
    set wider [expr {max(1, int(ceil($widest - 1e-9)))}]

    # A wider trim raises the x sources by its added centre current
    set moved {}
    foreach entry $entries {
        lassign $entry need spread low xratio current
        lappend moved [list [expr {$need + $added - $xratio * ($wider - $fingers) * $current / $fingers}] $spread]
    }
    set shift [expr {round([needs_centre $moved] / $step)}]
    dict set sizes psource_fingers [expr {[dict get $sizes psource_fingers] + $shift}]
    dict set sizes source_fingers [expr {[dict get $sizes source_fingers] + $sources}]
    dict set sizes tail_feedback_fingers $feedback
    dict set sizes trim_fingers $wider
    return $sizes
}

# Middle of the span of needs with their three sigma, each {need spread ...}
proc logrex::sizing::needs_centre {entries} {
    set low Inf
    set high -Inf
    foreach entry $entries {
        lassign $entry need spread
        set low [expr {min($low, $need - $spread)}]
        set high [expr {max($high, $need + $spread)}]
    }
    expr {($low + $high) / 2}
}

# Resistor and capacitor corners of a corner, nominal where it names none
proc logrex::sizing::corner_values {corner} {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nominal"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nominal"}]
    dict create res $res cap $cap
}

# The devices at tt from the gm/Id tables
proc logrex::sizing::design_tt {tables kit} {
    variable currents
    variable targets
    variable table_width
    dict with currents {}
    set values [kit_values $kit {res nominal cap nominal}]
    set n1 [dict get $tables [table_name nfet tt 1]]
    set n05 [dict get $tables [table_name nfet tt 0.5]]
    set n015 [dict get $tables [table_name nfet tt 0.15]]
    set p1 [dict get $tables [table_name pfet tt 1]]
    set p05 [dict get $tables [table_name pfet tt 0.5]]
    set s [dict create]

    # Mirror units of 5 uA a finger
    dict set s unit_n_w [grid [expr {$unit / [density_at $n1 [dict get $targets sink_gm_id]]}] 0.05]
    dict set s unit_n_l 1
    dict set s unit_p_w [grid [expr {$unit / [density_at $p1 [dict get $targets pfet_gm_id]]}] 0.05]
    dict set s unit_p_l 1
    dict set s unit_cm_w [grid [expr {$unit / [density_at $p05 [dict get $targets pfet_gm_id]]}] 0.05]
    dict set s unit_cm_l 0.5
    dict set s bias_fingers [even [expr {$iref / $unit}]]
    dict set s sink_fingers [expr {round($sink / $unit)}]
    dict set s boost_fingers [expr {round($boost / $unit)}]
    dict set s pbias_fingers [even [expr {$pbias / $unit}]]
    dict set s xbias_fingers [expr {round($xbias / $unit)}]
    dict set s obias_fingers [expr {round($obias / $unit)}]

    # Common-gate pair
    dict set s cg_w $table_width
    dict set s cg_l 0.15
    set width [expr {$pair / [density_at $n015 [dict get $targets cg_gm_id]]}]
    dict set s cg_fingers [even [expr {$width / $table_width}]]

    # Gain stage and its loads. Weak inversion keeps x low, and with it y
    # and the gain node above y, under the load's saturation edge.
    dict set s gain_w $table_width
    dict set s gain_l 0.5
    set width [expr {$gain / [density_at $n05 [dict get $targets gain_gm_id]]}]
    dict set s gain_fingers [even [expr {$width / $table_width}]]
    # A load above the gain device's current moves the gain node's pole
    # and the zero of C_c away from the loop's crossover
    dict set s load_fingers [expr {round($load / $unit)}]

    # Output devices and sources
    dict set s out_w $table_width
    dict set s out_l 0.15
    # Its many fingers in moderate inversion keep the gain node low, under
    # the load's saturation edge
    set width [expr {$output / [density_at $n015 [dict get $targets output_gm_id]]}]
    dict set s out_fingers [expr {round($width / $table_width)}]
    # A finger on a trimmed bias carries its share of the leg and of one
    # trim finger at its centre
    set finger [expr {($obias + $unit) / [dict get $s obias_fingers]}]
    dict set s source_fingers [expr {round(($output - $output_cm) / $finger)}]
    dict set s source_cm_fingers [expr {round($output_cm / $unit)}]

    # Feedback divider, R2 of two segments from y to ytail. Short segments,
    # whose heads carry half of R2, keep y low for the gain node and ytail
    # high for the tail and the boosts beneath it.
    dict set s fb_w 2.85
    dict set s fb_l 0.74
    dict set s r2_segments 2
    dict set s r1_segments 18
    set r1 [expr {18 * [segment $values high_po 2.85 [dict get $s fb_l] 27]}]
    set r2 [expr {2 * [segment $values high_po 2.85 [dict get $s fb_l] 27]}]

    # Tail of both R2, each side's half the output device's current and
    # R1's less the boost that also feeds it. Its fingers are the unit
    # finger: wider ones, whose threshold differs, drift 5% against the
    # sinks from -40 to 125 C, which moved the output device's current in
    # bypass with it and cost the supply reserve.
    dict set s tail_feedback_w [dict get $s unit_n_w]
    dict set s tail_feedback_fingers [expr {round(2 * ($output + $ir1 - $boost) / $unit)}]

    # x sources: a static part that alone feeds R1 in bypass and the
    # steered part, the trims at the centre of their range
    dict set s xsource_fingers 2
    set finger [expr {($xbias + $unit) / [dict get $s xbias_fingers]}]
    dict set s psource_fingers [expr {round(($sink + $ir1) / $finger) - [dict get $s xsource_fingers]}]
    dict set s trim_w [dict get $s unit_n_w]
    dict set s trim_l 1
    dict set s trim_fingers 1
    dict set s out_trim_fingers 1

    # Miller capacitor for the loop's closed-loop pole
    set out [point $n015 $output [expr {[dict get $s out_fingers] * $table_width}]]
    set follower [follower $out $r2]
    set cc [expr {$follower / (2 * acos(-1) * $r1 * [dict get $targets loop_pole])}]
    dict set s cc_w [fit_mim $values $cc]
    dict set s cc_l [dict get $s cc_w]

    # Nulling resistor in series with C_c on the gain side, which turns the
    # right-half-plane zero of C_c into a left-half-plane one and holds the
    # peaking with the wiring budget on the gain node
    dict set s cc_zero_w 0.69
    dict set s cc_zero_segments 1
    dict set s cc_zero_l [fit_length $values high_po 0.69 [dict get $targets nulling] 27]

    # Common-gate bias, a replica at the pair's density over R_b
    dict set s cg_bias_fingers [even [expr {$cg_bias / $unit}]]
    dict set s cg_replica_w [grid [expr {[dict get $s cg_fingers] * $table_width * $cg_bias / $pair}] 0.05]
    dict set s rb_w 0.69
    set rb [expr {[dict get $targets vin] / $cg_bias}]
    set ten [segment $values high_po 0.69 10 27]
    dict set s rb_segments [expr {int(ceil($rb / $ten))}]
    dict set s rb_l [fit_length $values high_po 0.69 [expr {$rb / [dict get $s rb_segments]}] 27]

    # Output common-mode loop, whose cm sources are more than twice its cmfb
    # diode, so that the set point stands 20 uA and three sigma above the
    # bottom of the loop's range at every corner
    dict set s cm_w [grid [expr {$tail / 2 / [density_at $n05 [dict get $targets cm_gm_id]] / 2}] 0.05]
    dict set s cm_l 0.5
    # One finger at twice the current density widens the pairs' linear range
    # against the 20 uA step, which two fingers in weak inversion overshot
    dict set s cm_fingers 2
    dict set s tail_fingers [expr {round($tail / $unit)}]
    dict set s cmfb_fingers [expr {round($tail / $unit)}]
    # Output common-mode reference: a pair device's replica over R_vref, so
    # that the tails keep I_vref*R_vref of headroom however the pairs' V_GS
    # and the supply move
    dict set s vref_source_fingers [expr {round($vref / $unit)}]
    dict set s vref_w 0.69
    dict set s vref_l 18
    dict set s vref_segments 1

    # Servo of the output current. Its MiM sits in series with R_z, whose
    # zero damps the servo against the pole of the xbias node.
    dict set s servo_fingers [expr {round($servo / $unit)}]
    dict set s servo_cm_fingers [expr {round($servo / $unit)}]
    dict set s servo_c_w 10
    dict set s servo_c_l 10
    dict set s servo_c_units 11
    set cservo [expr {[dict get $s servo_c_units] * [mim $values [dict get $s servo_c_w] [dict get $s servo_c_l]]}]
    set resistance [expr {1 / (2 * acos(-1) * [dict get $targets servo_zero] * $cservo)}]
    dict set s servo_zero_w 0.69
    dict set s servo_zero_segments [expr {int(ceil($resistance / $ten))}]
    dict set s servo_zero_l [fit_length $values high_po 0.69 [expr {$resistance / [dict get $s servo_zero_segments]}] 27]

    # Mode change, sized on the probe that held the outputs' common mode:
    # the steering pair of the steered x source, the boost's switches, the
    # replica of the common-gate pair's split whose diodes hang from Rshift
    # and drive the steering gates, and the MiM that holds vcg
    dict set s steer_w 4
    dict set s steer_l 0.15
    dict set s steer_fingers 4
    dict set s boost_switch_w 2
    dict set s copy_fingers 3
    dict set s copy_sink_fingers 8
    dict set s bleed_fingers 1
    dict set s diode_w 3
    dict set s diode_l 0.15
    dict set s shift_w 0.69
    dict set s shift_l 12
    dict set s shift_segments 1
    dict set s pull_w 1
    dict set s vcg_cap_w 4
    dict set s vcg_cap_l 4
    dict set s vcg_cap_fingers 16

    # Decoder switches and inverters, the common-gate gates' switches, and
    # the delay of about 5 ns by which the old path's gate turns off after
    # the new one's turns on
    dict set s switch_n_w 1
    dict set s switch_p_w 2
    dict set s switch_l 0.15
    dict set s gate_switch_n_w 2
    # With their n-well on vcg the pass pfets escape the body effect that all
    # but cut them off at ss_cold; eight microns charge a common-gate gate in
    # a nanosecond there
    dict set s gate_switch_p_w 8
    dict set s delay_w 0.69
    dict set s delay_l 34.5
    dict set s delay_cap_w 3
    dict set s delay_cap_l 3
    return $s
}

# Segment length on a 0.05 um grid giving a resistance
proc logrex::sizing::fit_length {values model w resistance temperature} {
    set low 0.5
    set high 200.0
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set middle [expr {($low + $high) / 2}]
        if {[segment $values $model $w $middle $temperature] < $resistance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {round($low / 0.05) * 0.05}
}

# Square MiM unit side on a 0.05 um grid giving a capacitance
proc logrex::sizing::fit_mim {values capacitance} {
    set dw [expr {[dict get $values mim_dw] * 1e6}]
    set side [expr {sqrt($capacitance / [dict get $values mim_ca]) - $dw}]
    expr {round($side / 0.05) * 0.05}
}

# SIZES FILE

namespace eval logrex::sizing {
    # Sections of the sizes file, each parameter with what it sizes
    variable sections {
        "BIAS MIRRORS, FINGERS OF 5 UA AT TT" {
            unit_n_w "finger width of every nfet mirror on nbias"
            unit_n_l "their length"
            unit_p_w "finger width of every pfet source on pbias"
            unit_p_l "their length"
            unit_cm_w "finger width of the pfets on the common-mode node cmfb"
            unit_cm_l "their length"
            bias_fingers "diode-connected nfet that sinks iref, giving nbias"
            pbias_fingers "nfet leg on nbias and the pfet diode it feeds, giving pbias"
            xbias_fingers "nfet leg on nbias and the pfet diode it feeds, giving xbias, which the servo trims"
            obias_fingers "nfet leg on nbias and the pfet diode it feeds, giving obias, which the servo trims"
            sink_fingers "sink on each input node"
            boost_fingers "steered boost on each side, into ytail in amplifier mode and the input node in bypass"
            xsource_fingers "static pfet source on xbias on each x node, R1's only feed in bypass"
            psource_fingers "steered pfet source on xbias on each side, into x in amplifier mode and y in bypass, centring the servo's need"
            load_fingers "pfet load of each gain-stage device, on pbias"
            source_fingers "pfet source on obias on each output, setting the output device's current in bypass"
            source_cm_fingers "pfet source on each output driven by cmfb, in cm units, twice cmfb_fingers"
            tail_fingers "tail of each common-mode pair"
            cmfb_fingers "pfet diode on cmfb and the one on the pairs' other side, in cm units"
            cg_bias_fingers "pfet source of the common-gate bias leg"
            tail_feedback_w "finger width of the tail on ytail, the unit width"
            tail_feedback_fingers "its fingers, setting R1's current"
            copy_sink_fingers "sink under the copy of the common-gate pair"
            bleed_fingers "sink that keeps each steering diode on"}
        "INPUT SWITCH" {
            cg_w "finger width of M_amp and of M_byp"
            cg_l "their length"
            cg_fingers "fingers of each of M_amp and M_byp on each side"
            cg_replica_w "width of the one-finger replica in the common-gate bias leg"
            rb_w "segment width of R_b, res_high_po, under the replica"
            rb_l "its segment length"
            rb_segments "its segments in series"}
        "AMPLIFIER" {
            gain_w "finger width of each common-source gain device"
            gain_l "its length"
            gain_fingers "its fingers"
            out_w "finger width of each output device"
            out_l "its length"
            out_fingers "its fingers"}
        "FEEDBACK AND COMPENSATION" {
            fb_w "segment width of R1 and R2, res_high_po"
            fb_l "their segment length"
            r2_segments "segments of R2 in series"
            r1_segments "segments of R1 in series"
            cc_w "width of the Miller MiM unit from the nulling resistor to x"
            cc_l "its length"
            cc_zero_w "segment width of the nulling resistor from the gain node to the Miller MiM, res_high_po"
            cc_zero_l "its segment length"
            cc_zero_segments "its segments in series"}
        "OUTPUT COMMON-MODE LOOP" {
            cm_w "finger width of the four nfets of the two common-mode pairs"
            cm_l "their length"
            cm_fingers "fingers of each"
            vref_source_fingers "pfet source on pbias that feeds the reference's replica"
            vref_w "segment width of R_vref under the replica, res_xhigh_po"
            vref_l "its segment length"
            vref_segments "its segments in series"}
        "OUTPUT CURRENT SERVO" {
            servo_fingers "pfet reference on pbias in p units, and the nfet diode and mirror that sink it from the servo node in n units"
            servo_cm_fingers "replica pfet on cmfb that sources into the servo node, in cm units"
            trim_w "finger width of the nfet trims, gate at the servo node, beside the legs of xbias and obias"
            trim_l "their length"
            trim_fingers "fingers of the trim on xbias"
            out_trim_fingers "fingers of the trim on obias"
            servo_c_w "width of a unit of the servo's MiM"
            servo_c_l "its length"
            servo_c_units "its units"
            servo_zero_w "segment width of R_z, res_high_po, in series with the servo's MiM"
            servo_zero_l "its segment length"
            servo_zero_segments "its segments in series"}
        "MODE CHANGE" {
            steer_w "finger width of the pfet pair that steers each steered x source"
            steer_l "its length"
            steer_fingers "fingers of each of its devices"
            boost_switch_w "width of the two nfet switches of each steered boost, L switch_l"
            copy_fingers "fingers of each device of the copy of the common-gate pair, cg_w by cg_l"
            diode_w "width of the pfet diode from shift on each steering gate"
            diode_l "its length"
            shift_w "segment width of Rshift, res_high_po, from vdd to shift"
            shift_l "its segment length"
            shift_segments "its segments in series"
            pull_w "width of the pfet that parks each steering gate at shift, L switch_l"
            vcg_cap_w "finger width of the nfet capacitor on vcg"
            vcg_cap_l "its length"
            vcg_cap_fingers "its fingers"}
        "DECODER" {
            switch_n_w "width of every nfet switch and inverter device"
            switch_p_w "width of every pfet switch and inverter device"
            switch_l "their length"
            gate_switch_n_w "width of the nfets that pass vcg to or pull down each common-gate gate, and of the NAND's"
            gate_switch_p_w "width of the pfets that pass vcg to each common-gate gate, and of the NOR's"
            delay_w "segment width of the delay resistor, res_xhigh_po, one segment"
            delay_l "its length"
            delay_cap_w "width of the nfet capacitor of the delay"
            delay_cap_l "its length"}
    }
}

proc logrex::sizing::sizes_text {sizes} {
    variable sections
    set lines [list "* generated by make sizing, sizing/frontend.tcl over the tables of sizing/gmid.spice" \
        "* sizes of the front end in um, fingers and segments for each side"]
    set written {}
    foreach {title names} $sections {
        lappend lines "" "* $title"
        set line ".param"
        foreach {name about} $names {
            if {![dict exists $sizes $name]} {
                error "logrex: sizing: the design holds no $name"
            }
            set item "$name=[format %g [dict get $sizes $name]]"
            if {[string length "$line $item"] > 78} {
                lappend lines $line
                set line ".param"
            }
            append line " $item"
            lappend written $name
        }
        lappend lines $line
    }
    foreach name [dict keys $sizes] {
        if {$name ni $written} {
            error "logrex: sizing: $name has no section in the sizes file"
        }
    }
    return "[join $lines \n]\n"
}

# Every .param of a sizes file as a dict
proc logrex::sizing::read_sizes {path} {
    set text [read_text $path "sizes file"]
    set sizes [dict create]
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![string match ".param *" $line]} {
            error "logrex: sizing: $path has an unparsed line: $line"
        }
        foreach item [lrange $line 1 end] {
            if {![regexp {^(\w+)=([-+0-9.eE]+)$} $item -> name value] || ![string is double -strict $value]} {
                error "logrex: sizing: $path has an unparsed parameter: $item"
            }
            dict set sizes $name $value
        }
    }
    return $sizes
}

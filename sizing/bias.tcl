namespace eval logrex::sizing {
    # mirror_ratio_sigma of mirror_m, 2.81% over 30 samples at tt, with 2
    # reference and 8 output fingers of 2 by 1 um at gm/Id 12.5 /V
    variable measured_mirror {sigma 0.0281 gm_id 12.5 reference 4 output 16}

    # Current the cm_overshoot testbench injects into each output, which
    # the common-mode loop takes off its sources
    variable cm_step 20e-6
}

# MIRRORS AT THEIR DRAIN VOLTAGES

# Mismatch of a current per unit of gm/Id over the square root of the area,
# for each type, from the measured mirror and the kit's threshold mismatch
proc logrex::sizing::mismatch_scale {slopes} {
    variable measured_mirror
    dict with measured_mirror {}
    set nfet [expr {$sigma / ($gm_id * sqrt(1.0 / $reference + 1.0 / $output))}]
    dict create nfet $nfet pfet [expr {$nfet * [dict get $slopes pfet] / [dict get $slopes nfet]}]
}

# The reference diodes of one corner: nbias from iref, pbias from the
# nfet leg, each at its own drain voltage
proc logrex::sizing::references {sizes drain corner} {
    dict with sizes {}
    set n1 [dict get $drain nfet 1]
    set p1 [dict get $drain pfet 1]
    set vdd [dict get $corner vdd]
    set iref [dict get $corner iref]
    set vn [drain_vgs $n1 [expr {$iref / ($bias_fingers * $unit_n_w)}] diode]
    set vp 0.8
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set leg [expr {$pbias_fingers * $unit_n_w * [drain_lookup $n1 id_w $vn [expr {$vdd - $vp}]]}]
        set previous $vp
        set vp [drain_vgs $p1 [expr {$leg / ($pbias_fingers * $unit_p_w)}] diode]
        if {abs($vp - $previous) < 1e-9} break
    }
    dict create n1 $n1 p1 $p1 vn $vn vp $vp leg $leg \
        unit_n_w $unit_n_w unit_p_w $unit_p_w vdd $vdd
}

# Current of an nfet mirror output on nbias, fingers at V_DS. A drain
# below the table's first V_DS is taken there, deep in triode, where a
# saturation margin of the operating point shows it.
proc logrex::sizing::sink_current {references fingers vds} {
    set table [dict get $references n1]
    set vds [expr {max([lindex [dict get $table vds] 0], $vds)}]
    expr {$fingers * [dict get $references unit_n_w] * [drain_lookup $table id_w [dict get $references vn] $vds]}
}

# Current of a pfet source of some fingers at a V_SG, its drain at a
# voltage held to the table as a sink's is
proc logrex::sizing::pfet_current {references vsg fingers drain} {
    set table [dict get $references p1]
    set vsd [expr {max([lindex [dict get $table vds] 0], [dict get $references vdd] - $drain)}]
    expr {$fingers * [dict get $references unit_p_w] * [drain_lookup $table id_w $vsg $vsd]}
}

# Current of a pfet source on pbias
proc logrex::sizing::source_current {references fingers drain} {
    pfet_current $references [dict get $references vp] $fingers $drain
}

# y with x held and the output device's current into the divider
proc logrex::sizing::follower_y {r1 r2 vx current} {
    expr {($r1 * $r2 * $current + $r2 * $vx) / ($r1 + $r2)}
}

# Gate of the output device, a follower into y, below an output at vocm
proc logrex::sizing::output_gate {table width vy vocm current} {
    expr {$vy + [gate_voltage $table $current $width [expr {max(0.1, $vocm - $vy)}] $vy]}
}

# V_GS of a device carrying a current at V_DS with its source V_SB above
# its body, the body effect taken as gmb/gm times V_SB
proc logrex::sizing::gate_voltage {table current width vds rise} {
    set vgs [drain_vgs $table [expr {$current / $width}] $vds]
    set at [expr {$vds eq "diode" ? $vgs : $vds}]
    set eta [expr {[drain_lookup $table gmb_id $vgs $at] / [drain_lookup $table gm_id $vgs $at]}]
    expr {$vgs + $eta * $rise}
}

# gm/Id of a device at a current and V_DS
proc logrex::sizing::drain_gm_id {table current width vds} {
    set vgs [drain_vgs $table [expr {$current / $width}] $vds]
    drain_lookup $table gm_id $vgs [expr {$vds eq "diode" ? $vgs : $vds}]
}

# TRIMMED BIAS

# A pfet diode fed by an nfet leg on nbias and by an nfet trim device whose
# gate is the servo node. The diode biases the sources that the servo
# trims. Returns the diode's current and V_SG, its node and the servo node
# at which the trim device carries a current.
proc logrex::sizing::trimmed_bias {references sizes leg_fingers fingers current} {
    dict with sizes {}
    set vdd [dict get $references vdd]
    set n1 [dict get $references n1]
    set p1 [dict get $references p1]
    set diode_width [expr {$leg_fingers * $unit_p_w}]
    set vsg 1.0
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set leg [sink_current $references $leg_fingers [expr {$vdd - $vsg}]]
        set previous $vsg
        set vsg [drain_vgs $p1 [expr {($leg + $current) / $diode_width}] diode]
        if {abs($vsg - $previous) < 1e-9} break
    }
    set node [expr {$vdd - $vsg}]
    set width [expr {$fingers * $trim_w}]
    # A current past what the table holds puts the servo node at its end;
    # the range check then fails
    set lowest [drain_lookup $n1 id_w [lindex [dict get $n1 vgs] 0] $node]
    set highest [drain_lookup $n1 id_w [lindex [dict get $n1 vgs] end] $node]
    set density [expr {min($highest, max($lowest, $current / $width))}]
    dict create leg $leg trim $current diode [expr {$leg + $current}] vsg $vsg node $node \
        servo [drain_vgs $n1 $density $node] \
        leg_gm_id [drain_gm_id $n1 $leg [expr {$leg_fingers * $unit_n_w}] $node] \
        diode_gm_id [drain_gm_id $p1 [expr {$leg + $current}] $diode_width diode]
}

# Current of a trim device of some fingers at a servo node voltage, its
# drain at a node
proc logrex::sizing::trim_current {references sizes fingers vservo node} {
    set n1 [dict get $references n1]
    # Below the table the device is off, above it the current is counted
    # at the table's end, which only understates the range
    set vgs [expr {min([lindex [dict get $n1 vgs] end], max([lindex [dict get $n1 vgs] 0], $vservo))}]
    expr {$fingers * [dict get $sizes trim_w] * [drain_lookup $n1 id_w $vgs $node]}
}

# Current of a pfet source on a trimmed bias
proc logrex::sizing::trimmed_current {references bias fingers drain} {
    pfet_current $references [dict get $bias vsg] $fingers $drain
}

# A trimmed bias with its trim's gate at nbias, its centre
proc logrex::sizing::trim_centre {references sizes leg_fingers fingers} {
    set vn [dict get $references vn]
    set node 0.6
    for {set iteration 0} {$iteration < 20} {incr iteration} {
        set centre [trimmed_bias $references $sizes $leg_fingers $fingers [trim_current $references $sizes $fingers $vn $node]]
        set node [dict get $centre node]
    }
    return $centre
}

# The servo's reference current at the servo node, the cmfb voltage at
# which the replica carries it, and the cm sources' current there
proc logrex::sizing::servo_setpoint {references sizes drain vsd vservo vocm} {
    dict with sizes {}
    set vdd [dict get $references vdd]
    set p05 [dict get $drain pfet 0.5]
    set isref [expr {$servo_fingers * $unit_n_w * [drain_lookup [dict get $references n1] id_w $vsd $vservo]}]
    set vcm [drain_vgs $p05 [expr {$isref / ($servo_cm_fingers * $unit_cm_w)}] [expr {$vdd - $vservo}]]
    list $isref $vcm [expr {$source_cm_fingers * $unit_cm_w * [drain_lookup $p05 id_w $vcm [expr {$vdd - $vocm}]]}]
}

# OPERATING POINT OF ONE HALF

# Currents and node voltages of one half in each mode at a corner, every
# mirrored current at its own drain voltage, and the servo's trim need in
# each mode with its mismatch
proc logrex::sizing::bias {sizes drain corner values slopes} {
    variable cm_step
    dict with sizes {}
    set temperature [dict get $corner temp]
    set r [references $sizes $drain $corner]
    set vdd [dict get $r vdd]
    set n1 [dict get $drain nfet 1]
    set n05 [dict get $drain nfet 0.5]
    set n015 [dict get $drain nfet 0.15]
    set p1 [dict get $drain pfet 1]
    set p05 [dict get $drain pfet 0.5]
    set result [dict create name [dict get $corner name] iref [dict get $corner iref] vn [dict get $r vn] \
        vp [dict get $r vp] ileg [dict get $r leg]]

    # Resistors and the reference divider
    set segment [segment $values high_po $fb_w $fb_l $temperature]
    set r1 [expr {$r1_segments * $segment}]
    set r2 [expr {$r2_segments * $segment}]
    set rb [expr {$rb_segments * [segment $values high_po $rb_w $rb_l $temperature]}]
    set total [expr {$vref_low_segments + $vref_high_segments}]
    set ivref [expr {$vdd / ($total * [segment $values xhigh_po $vref_w $vref_l $temperature])}]
    set vocm [expr {$vdd * $vref_low_segments / $total}]

    # Common-gate bias, a replica diode over R_b
    set vcg 1.0
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set icg [source_current $r $cg_bias_fingers $vcg]
        set vrb [expr {$icg * $rb}]
        set previous $vcg
        set vcg [expr {$vrb + [gate_voltage $n015 $icg $cg_replica_w diode $vrb]}]
        if {abs($vcg - $previous) < 1e-9} break
    }

    # The servo's set point: its reference leg against the replica on cmfb
    set servo_width [expr {$servo_fingers * $unit_n_w}]
    set vsd 0.6
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set ips [source_current $r $servo_fingers $vsd]
        set previous $vsd
        set vsd [drain_vgs $n1 [expr {$ips / $servo_width}] diode]
        if {abs($vsd - $previous) < 1e-9} break
    }
    set cm_width [expr {$source_cm_fingers * $unit_cm_w}]
    set replica_width [expr {$servo_cm_fingers * $unit_cm_w}]

    # Common-mode loop, its tail and the cmfb diode at the tail's full current
    set pair_width [expr {$cm_fingers * $cm_w}]
    set vtail 0.2
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set itail [sink_current $r $tail_fingers $vtail]
        set vcmfb [drain_vgs $p05 [expr {$itail / ($cmfb_fingers * $unit_cm_w)}] diode]
        set vds [expr {max(0.1, $vdd - $vcmfb - $vtail)}]
        set vgs [gate_voltage $n05 [expr {$itail / 2}] $pair_width $vds $vtail]
        set previous $vtail
        set vtail [expr {max(0.1, 0.5 * $vtail + 0.5 * ($vocm - $vgs))}]
        if {abs($vtail - $previous) < 1e-8} break
    }
    set full [drain_vgs $p05 [expr {2 * $itail / ($cmfb_fingers * $unit_cm_w)}] diode]
    set iocm_max [expr {$cm_width * [drain_lookup $p05 id_w $full [expr {$vdd - $vocm}]]}]

    # Both trims take the servo node in both modes. Their centre is the
    # current a trim device carries with its gate at nbias, and the servo
    # node swings between the saturation edges of the mirror that sinks
    # into it and of the replica that sources into it.
    set vn [dict get $r vn]
    set xcentre [trim_centre $r $sizes $xbias_fingers $trim_fingers]
    set ocentre [trim_centre $r $sizes $obias_fingers $out_trim_fingers]
    set ifixed [trimmed_current $r $ocentre $source_fingers $vocm]
    set isboost [trimmed_current $r $ocentre $source_boost_fingers $vocm]
    set oratio [expr {($ifixed + $isboost) / [dict get $ocentre diode]}]
    set fixed_ratio [expr {$ifixed / [dict get $ocentre diode]}]
    set share [expr {$r2 / ($r1 + $r2)}]
    set ofingers [expr {double($out_trim_fingers) / $trim_fingers}]

    # Amplifier mode: the loop holds x, the servo the output current. The
    # obias trim follows the same servo node, so its change enters through
    # the output current and R1.
    set vservo $vn
    set vx 0.7
    set vy 0.4
    set vin 0.3
    set need 0.0
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set previous [list $need $vx $vin $vservo]
        lassign [servo_setpoint $r $sizes $drain $vsd $vservo $vocm] isref vcm iocm
        set ixsource [trimmed_current $r $xcentre $xsource_fingers $vx]
        set xratio [expr {$ixsource / [dict get $xcentre diode]}]
        set ratio [expr {$xratio + $share * $fixed_ratio * $ofingers}]
        set step [expr {$need / $ratio}]
        set ioutput [expr {$ifixed + $fixed_ratio * $ofingers * $step + $iocm}]
        set vy [follower_y $r1 $r2 $vx $ioutput]
        # The gain node cannot rise past the load's saturation edge at vdd
        set vg [expr {min($vdd - 0.1, [output_gate $n015 [expr {$out_fingers * $out_w}] $vy $vocm $ioutput])}]
        set iload [source_current $r $load_fingers $vg]
        set vx [gate_voltage $n05 $iload [expr {$gain_fingers * $gain_w}] $vg 0]
        set isink [sink_current $r $sink_fingers $vin]
        set vgs [gate_voltage $n015 $isink [expr {$cg_fingers * $cg_w}] [expr {$vx - $vin}] $vin]
        set vin [expr {max(0.05, 0.5 * $vin + 0.5 * ($vcg - $vgs))}]
        set ir1 [expr {($vx - $vy) / $r1}]
        set need [expr {$ir1 + $share * $fixed_ratio * $ofingers * $step + $isink - $ixsource}]
        set current [expr {max(1e-12, [dict get $xcentre trim] + $step)}]
        set xbias [trimmed_bias $r $sizes $xbias_fingers $trim_fingers $current]
        set vservo [dict get $xbias servo]
        if {[converged $previous [list $need $vx $vin $vservo]]} break
    }
    set low [expr {2 / [drain_gm_id $n1 $isref $servo_width $vservo]}]
    set high [expr {$vdd - 2 / [drain_gm_id $p05 $isref $replica_width [expr {$vdd - $vservo}]]}]
    set centre [dict get $xcentre trim]
    set node [dict get $xcentre node]
    set amplifier [dict create vx $vx vy $vy vg $vg vin $vin vcm $vcm vservo $vservo \
        isink $isink ixsource $ixsource iload $iload ioutput $ioutput iocm $iocm ir1 $ir1 isref $isref \
        ifixed [expr {$ifixed + $fixed_ratio * $ofingers * $step}] trim $xbias need $need ratio $ratio \
        obias [trimmed_bias $r $sizes $obias_fingers $out_trim_fingers \
            [trim_current $r $sizes $out_trim_fingers $vservo [dict get $ocentre node]]] \
        low [expr {$ratio * ([trim_current $r $sizes $trim_fingers $low $node] - $centre)}] \
        high [expr {$ratio * ([trim_current $r $sizes $trim_fingers $high $node] - $centre)}]]

    # The heavy side's ceiling, the output device current at which the gain
    # node meets the load's saturation edge and the loop loses its gain
    set edge [expr {$vdd - 2 / [drain_gm_id $p1 $iload [expr {$load_fingers * $unit_p_w}] [expr {$vdd - $vg}]]}]
    set below $ioutput
    set above [expr {4 * $ioutput}]
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set current [expr {($below + $above) / 2}]
        set gate [output_gate $n015 [expr {$out_fingers * $out_w}] [follower_y $r1 $r2 $vx $current] $vocm $current]
        if {$gate < $edge} {
            set below $current
        } else {
            set above $current
        }
    }
    dict set amplifier ceiling $below

    # Bypass: M_byp carries the sinks to the outputs, the x sources are off
    # and the obias trim alone sets the outputs' current
    set vin_bypass 0.3
    set vservo $vn
    set need 0.0
    set isources [expr {$ifixed + $isboost}]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set previous [list $need $vin_bypass $vservo]
        lassign [servo_setpoint $r $sizes $drain $vsd $vservo $vocm] isref vcm iocm
        set isink [sink_current $r $sink_fingers $vin_bypass]
        set iboost [sink_current $r $boost_fingers $vin_bypass]
        set vgs [gate_voltage $n015 [expr {$isink + $iboost}] [expr {$cg_fingers * $cg_w}] [expr {$vocm - $vin_bypass}] $vin_bypass]
        set vin_bypass [expr {max(0.05, 0.5 * $vin_bypass + 0.5 * ($vcg - $vgs))}]
        set need [expr {$isink + $iboost - $isources - $iocm}]
        set current [expr {max(1e-12, [dict get $ocentre trim] + $need / $oratio)}]
        set obias [trimmed_bias $r $sizes $obias_fingers $out_trim_fingers $current]
        set vservo [dict get $obias servo]
        if {[converged $previous [list $need $vin_bypass $vservo]]} break
    }
    set centre [dict get $ocentre trim]
    set node [dict get $ocentre node]
    set xbias [trimmed_bias $r $sizes $xbias_fingers $trim_fingers \
        [trim_current $r $sizes $trim_fingers $vservo [dict get $xcentre node]]]
    set bypass [dict create vin $vin_bypass vcm $vcm vservo $vservo isink $isink iboost $iboost \
        iocm $iocm isref $isref trim $obias xbias $xbias need $need ratio $oratio \
        ifixed [expr {$ifixed * (1 + $need / $isources)}] isboost [expr {$isboost * (1 + $need / $isources)}] \
        low [expr {$oratio * ([trim_current $r $sizes $out_trim_fingers $low $node] - $centre)}] \
        high [expr {$oratio * ([trim_current $r $sizes $out_trim_fingers $high $node] - $centre)}]]
    foreach {key value} [list xcentre $xcentre ocentre $ocentre ifixed $ifixed isboost $isboost \
            servo_low $low servo_high $high] {
        dict set result $key $value
    }

    # Mismatch of each need and of the set point
    set scale [mismatch_scale $slopes]
    set sigma [dict create]
    set area_n [expr {$unit_n_w * $unit_n_l}]
    set area_p [expr {$unit_p_w * $unit_p_l}]
    set area_cm [expr {$unit_cm_w * $unit_cm_l}]
    set vp [dict get $r vp]
    foreach {device type gm_id area} [list \
            nbias nfet [drain_lookup $n1 gm_id $vn $vn] [expr {$bias_fingers * $area_n}] \
            pbias_leg nfet [drain_lookup $n1 gm_id $vn [expr {$vdd - $vp}]] [expr {$pbias_fingers * $area_n}] \
            pbias pfet [drain_lookup $p1 gm_id $vp $vp] [expr {$pbias_fingers * $area_p}] \
            x_leg nfet [dict get $xcentre leg_gm_id] [expr {$xbias_fingers * $area_n}] \
            x_diode pfet [dict get $xcentre diode_gm_id] [expr {$xbias_fingers * $area_p}] \
            x_trim nfet [drain_gm_id $n1 [dict get $xcentre trim] [expr {$trim_fingers * $trim_w}] [dict get $xcentre node]] [expr {$trim_fingers * $trim_w * $trim_l}] \
            o_leg nfet [dict get $ocentre leg_gm_id] [expr {$obias_fingers * $area_n}] \
            o_diode pfet [dict get $ocentre diode_gm_id] [expr {$obias_fingers * $area_p}] \
            output_trim nfet [drain_gm_id $n1 [dict get $ocentre trim] [expr {$out_trim_fingers * $trim_w}] [dict get $ocentre node]] [expr {$out_trim_fingers * $trim_w * $trim_l}] \
            servo_reference pfet [drain_lookup $p1 gm_id $vp [expr {$vdd - $vsd}]] [expr {$servo_fingers * $area_p}] \
            servo_diode nfet [drain_lookup $n1 gm_id $vsd $vsd] [expr {$servo_fingers * $area_n}] \
            servo_mirror nfet [drain_lookup $n1 gm_id $vsd $vn] [expr {$servo_fingers * $area_n}] \
            replica pfet [drain_lookup $p05 gm_id [dict get $amplifier vcm] [expr {$vdd - $vn}]] [expr {$servo_cm_fingers * $area_cm}] \
            sink nfet [drain_lookup $n1 gm_id $vn [dict get $amplifier vin]] [expr {$sink_fingers * $area_n}] \
            boost nfet [drain_lookup $n1 gm_id $vn $vin_bypass] [expr {$boost_fingers * $area_n}] \
            x_source pfet [drain_lookup $p1 gm_id [dict get $xcentre vsg] [expr {$vdd - [dict get $amplifier vx]}]] [expr {$xsource_fingers * $area_p}] \
            output_source pfet [drain_lookup $p1 gm_id [dict get $ocentre vsg] [expr {$vdd - $vocm}]] [expr {$source_fingers * $area_p}] \
            output_boost pfet [drain_lookup $p1 gm_id [dict get $ocentre vsg] [expr {$vdd - $vocm}]] [expr {$source_boost_fingers * $area_p}] \
            cm_source pfet [drain_lookup $p05 gm_id [dict get $amplifier vcm] [expr {$vdd - $vocm}]] [expr {$source_cm_fingers * $area_cm}]] {
        dict set sigma $device [expr {[dict get $scale $type] * $gm_id / sqrt($area)}]
    }
    set setpoint {nbias -1 pbias_leg 1 pbias -1 servo_reference 1 servo_diode -1 servo_mirror 1 cm_source 1 replica -1}
    set xleg [expr {[dict get $xcentre leg] / [dict get $xcentre diode]}]
    set oleg [expr {[dict get $ocentre leg] / [dict get $ocentre diode]}]
    set xchain {nbias -1 x_diode -1 x_source 1}
    set ochain {nbias -1 o_diode -1}
    set terms [dict create amplifier [list \
            [dict get $amplifier isink] 1 {nbias -1 sink 1} \
            [expr {[dict get $amplifier ixsource] * $xleg}] -1 [concat $xchain x_leg 1] \
            [expr {[dict get $amplifier ixsource] * (1 - $xleg)}] -1 [concat $xchain x_trim 1] \
            [expr {$ifixed * $oleg}] [expr {-$share}] [concat $ochain o_leg 1 output_source 1] \
            [expr {$ifixed * (1 - $oleg)}] [expr {-$share}] [concat $ochain output_trim 1 output_source 1] \
            [dict get $amplifier iocm] [expr {-$share}] $setpoint] \
        bypass [list \
            [dict get $bypass isink] 1 {nbias -1 sink 1} \
            [dict get $bypass iboost] 1 {nbias -1 boost 1} \
            [expr {$ifixed * $oleg}] -1 [concat $ochain o_leg 1 output_source 1] \
            [expr {$ifixed * (1 - $oleg)}] -1 [concat $ochain output_trim 1 output_source 1] \
            [expr {$isboost * $oleg}] -1 [concat $ochain o_leg 1 output_boost 1] \
            [expr {$isboost * (1 - $oleg)}] -1 [concat $ochain output_trim 1 output_boost 1] \
            [dict get $bypass iocm] -1 $setpoint] \
        setpoint [list [dict get $amplifier iocm] 1 $setpoint]]
    foreach mode {amplifier bypass setpoint} {
        set spread [need_sigma $sigma [dict get $terms $mode]]
        if {$mode eq "setpoint"} {
            dict set result setpoint_sigma $spread
        } else {
            dict set $mode sigma $spread
        }
    }

    # Common-mode loop's room below its current for the step and above it
    # for the mismatch, in both modes
    foreach mode {amplifier bypass} {
        set iocm [dict get [set $mode] iocm]
        set margin [expr {3 * [dict get $result setpoint_sigma] + $cm_step}]
        dict set $mode loop [dict create current $iocm maximum $iocm_max below [expr {$iocm - $margin}] \
            above [expr {$iocm_max - $iocm - 3 * [dict get $result setpoint_sigma]}]]
    }

    foreach {key value} [list r1 $r1 r2 $r2 rb $rb ivref $ivref vocm $vocm vcg $vcg icg $icg \
            vrb $vrb ips $ips vsd $vsd itail $itail vtail $vtail \
            vcmfb $vcmfb iocm_max $iocm_max amplifier $amplifier bypass $bypass sigma $sigma] {
        dict set result $key $value
    }
    return $result
}

# Whether each figure of an iteration moved less than a part in 1e7 of
# a volt or 1e-11 A since the last
proc logrex::sizing::converged {before after} {
    foreach a $before b $after {
        if {abs($a - $b) > 1e-11 + 1e-7 * abs($b) && abs($a - $b) > 1e-9} {
            return 0
        }
    }
    return 1
}

# Standard deviation of a sum of currents, each {current sign chain} with
# its chain of {device coefficient}, devices of one half averaged over both
proc logrex::sizing::need_sigma {sigma terms} {
    set shared {nbias pbias_leg pbias servo_reference servo_diode servo_mirror replica
        x_leg x_diode x_trim o_leg o_diode output_trim}
    set sums [dict create]
    foreach {current sign chain} $terms {
        foreach {device coefficient} $chain {
            if {![dict exists $sigma $device]} {
                error "logrex: sizing: no mismatch for device $device"
            }
            set before [expr {[dict exists $sums $device] ? [dict get $sums $device] : 0.0}]
            dict set sums $device [expr {$before + $sign * $coefficient * $current}]
        }
    }
    set variance 0.0
    dict for {device sum} $sums {
        set part [expr {($sum * [dict get $sigma $device]) ** 2}]
        if {$device ni $shared} {
            set part [expr {$part / 2}]
        }
        set variance [expr {$variance + $part}]
    }
    expr {sqrt($variance)}
}

# RANGE CHECKS

# Margins of a need with three sigma inside a range from low to high:
# {below above}, each negative where the need lies past that end
proc logrex::sizing::need_margins {need sigma low high} {
    foreach value [list $need $sigma $low $high] {
        if {![string is double -strict $value]} {
            error "logrex: sizing: trim figure '$value' is not a number"
        }
    }
    if {$low >= $high} {
        error "logrex: sizing: trim range [format %.4g $low] to [format %.4g $high] is empty"
    }
    list [expr {$need - 3 * $sigma - $low}] [expr {$high - $need - 3 * $sigma}]
}

# The entry of a list of {label value} with the least value
proc logrex::sizing::worst {entries} {
    if {[llength $entries] == 0} {
        error "logrex: sizing: no entry to pick the worst from"
    }
    set best ""
    foreach entry $entries {
        lassign $entry label value
        if {![string is double -strict $value]} {
            error "logrex: sizing: $label has '$value', not a number"
        }
        if {$best eq "" || $value < [lindex $best 1]} {
            set best $entry
        }
    }
    return $best
}

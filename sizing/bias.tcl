namespace eval logrex::sizing {
    # mirror_ratio_sigma of mirror_m, 2.81% over 30 samples at tt, with 2
    # reference and 8 output fingers of 2 by 1 um at gm/Id 12.5 /V
    variable measured_mirror {sigma 0.0281 gm_id 12.5 reference 4 output 16}

    # Current the cm_overshoot testbench injects into each output, which
    # the common-mode loop takes off its sources
    variable cm_step 20e-6

    # Least current that the output device keeps in bypass at every corner,
    # where it carries the output sources' surplus over M_byp, so that the
    # amplifier stays alive for the way back. Three sigma of its mismatch
    # on top, with the supply reserve, is out of reach: see the report.
    variable least_output 35e-6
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
# nfet leg, each at its own drain voltage. Every nfet of the unit finger
# takes the unit table, and a mirror of another width the 4 um one.
proc logrex::sizing::references {sizes drain corner} {
    variable unit_table_width
    dict with sizes {}
    if {abs($unit_n_w - $unit_table_width) > 1e-9} {
        error "logrex: sizing: the unit nfet finger is $unit_n_w um and its drain tables are of $unit_table_width um"
    }
    set n1 [dict get $drain nfet unit]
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
    dict create n1 $n1 wide [dict get $drain nfet 1] p1 $p1 vn $vn vp $vp leg $leg \
        unit_n_w $unit_n_w unit_p_w $unit_p_w vdd $vdd
}

# Current of an nfet mirror output on nbias, fingers at V_DS, each finger
# a unit finger unless a width is given. A drain below the table's first
# V_DS is taken there, deep in triode, where a saturation margin of the
# operating point shows it.
proc logrex::sizing::sink_current {references fingers vds {width ""}} {
    set table [dict get $references n1]
    if {$width eq ""} {
        set width [dict get $references unit_n_w]
    } elseif {abs($width - [dict get $references unit_n_w]) > 1e-9} {
        set table [dict get $references wide]
    }
    set vds [expr {max([lindex [dict get $table vds] 0], $vds)}]
    expr {$fingers * $width * [drain_lookup $table id_w [dict get $references vn] $vds]}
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
# mirrored current at its own drain voltage, the servo's need in each mode
# and the output device's current in bypass, each with its mismatch
proc logrex::sizing::bias {sizes drain corner values slopes} {
    variable cm_step
    dict with sizes {}
    set temperature [dict get $corner temp]
    set r [references $sizes $drain $corner]
    set vdd [dict get $r vdd]
    set n1 [dict get $drain nfet unit]
    set n05 [dict get $drain nfet 0.5]
    set n015 [dict get $drain nfet 0.15]
    set p1 [dict get $drain pfet 1]
    set p05 [dict get $drain pfet 0.5]
    set steer_table [length_table $drain pfet $steer_l]
    set diode_table [length_table $drain pfet $diode_l]
    set result [dict create name [dict get $corner name] iref [dict get $corner iref] vn [dict get $r vn] \
        vp [dict get $r vp] ileg [dict get $r leg]]

    # Resistors and the reference divider
    set segment [segment $values high_po $fb_w $fb_l $temperature]
    set r1 [expr {$r1_segments * $segment}]
    set r2 [expr {$r2_segments * $segment}]
    set rb [expr {$rb_segments * [segment $values high_po $rb_w $rb_l $temperature]}]
    set rshift [expr {$shift_segments * [segment $values high_po $shift_w $shift_l $temperature]}]

    # Output common-mode reference, a pair device's replica over R_vref
    set rvref [expr {$vref_segments * [segment $values xhigh_po $vref_w $vref_l $temperature]}]
    set vocm 1.0
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set ivref [source_current $r $vref_source_fingers $vocm]
        set vlow [expr {$ivref * $rvref}]
        set previous $vocm
        set vocm [expr {$vlow + [gate_voltage $n05 $ivref [expr {$cm_fingers * $cm_w}] diode $vlow]}]
        if {abs($vocm - $previous) < 1e-9} break
    }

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

    # Steering gates: the copy device under vcg into its sink, below the
    # pfet diode from shift on the side in use, each diode kept on by its
    # bleed. The side out of use parks at shift, and its bleed runs
    # through the pull-up from shift, so Rshift carries both bleeds.
    set copy_width [expr {$copy_fingers * $cg_w}]
    set vcopy 0.3
    set vsteer 0.5
    set vshift [expr {$vdd - 0.3}]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set previous [list $vcopy $vsteer $vshift]
        set icopy [sink_current $r $copy_sink_fingers $vcopy]
        set ibleed [sink_current $r $bleed_fingers $vsteer]
        set ioff [sink_current $r $bleed_fingers $vshift]
        set vshift [expr {$vdd - $rshift * ($icopy + $ibleed + $ioff)}]
        set vsteer [expr {$vshift - [gate_voltage $diode_table [expr {$icopy + $ibleed}] $diode_w diode \
            [expr {$vdd - $vshift}]]}]
        set vgs [gate_voltage $n015 $icopy $copy_width [expr {max(0.1, $vsteer - $vcopy)}] $vcopy]
        set vcopy [expr {max(0.05, 0.5 * $vcopy + 0.5 * ($vcg - $vgs))}]
        if {[converged $previous [list $vcopy $vsteer $vshift]]} break
    }

    # Both trims take the servo node in both modes. Their centre is the
    # current a trim device carries with its gate at nbias, and the servo
    # node swings between the saturation edges of the mirror that sinks
    # into it and of the replica that sources into it.
    set vn [dict get $r vn]
    set xcentre [trim_centre $r $sizes $xbias_fingers $trim_fingers]
    set ocentre [trim_centre $r $sizes $obias_fingers $out_trim_fingers]
    set xdiode [dict get $xcentre diode]
    set odiode [dict get $ocentre diode]
    set ofingers [expr {double($out_trim_fingers) / $trim_fingers}]
    set ifixed_centre [trimmed_current $r $ocentre $source_fingers $vocm]
    set oratio [expr {$ifixed_centre / $odiode * $ofingers}]
    set wcg [expr {$cg_fingers * $cg_w}]
    set wout [expr {$out_fingers * $out_w}]
    set wgain [expr {$gain_fingers * $gain_w}]
    set wsteer [expr {$steer_fingers * $steer_w}]

    # The tail at ytail takes both R2 currents, so y's balance leaves the
    # output device T0/2 + B - I_R1 in amplifier mode, where the boost
    # feeds ytail, and T0/2 - X in bypass, where the boost and the sink
    # pass M_byp and the steered source feeds y. The servo moves the x
    # sources and the output sources together until the cm sources carry
    # its set point; its need is what it adds to both against the trims'
    # centre, T0/2 + B + S - Icm - X - O in both modes.
    foreach mode {amplifier bypass} {
        set vx 0.7
        set vin 0.3
        set vytail 0.4
        set vps [expr {$vsteer + 1.0}]
        set vservo $vn
        set step 0.0
        set need 0.0
        for {set iteration 0} {$iteration < 80} {incr iteration} {
            set previous [list $need $vx $vin $vytail $vps $vservo]
            lassign [servo_setpoint $r $sizes $drain $vsd $vservo $vocm] isref vcm iocm
            set ixcentre [trimmed_current $r $xcentre $xsource_fingers $vx]
            set ipcentre [trimmed_current $r $xcentre $psource_fingers $vps]
            set xratio [expr {($ixcentre + $ipcentre) / $xdiode}]
            set ratio [expr {$xratio + $oratio}]
            set ixsource [expr {$ixcentre * (1 + $step / $xdiode)}]
            set ipsource [expr {$ipcentre * (1 + $step / $xdiode)}]
            set ix [expr {$ixsource + $ipsource}]
            set ifixed [expr {$ifixed_centre + $oratio * $step}]
            set isink [sink_current $r $sink_fingers $vin]
            set ifeedback [sink_current $r $tail_feedback_fingers $vytail $tail_feedback_w]
            if {$mode eq "amplifier"} {
                set iboost [sink_current $r $boost_fingers $vytail]
                set ir1 [expr {$ix - $isink}]
                set ir2 [expr {$ifeedback / 2 + $iboost}]
                set ioutput [expr {$ir2 - $ir1}]
                set ibypass 0.0
            } else {
                set iboost [sink_current $r $boost_fingers $vin]
                set ir1 $ixsource
                set ir2 [expr {$ifeedback / 2}]
                set ioutput [expr {$ir2 - $ix}]
                set ibypass [expr {$isink + $iboost}]
            }
            set vy [expr {$vx - $r1 * $ir1}]
            set vytail [expr {$vy - $r2 * $ir2}]
            # The gain node cannot rise past the load's saturation edge at vdd
            set vg [expr {min($vdd - 0.1, [output_gate $n015 $wout $vy $vocm [expr {max(1e-7 * $wout, $ioutput)}]])}]
            set iload [source_current $r $load_fingers $vg]
            set vx [gate_voltage $n05 $iload $wgain $vg 0]
            if {$mode eq "amplifier"} {
                set vgs [gate_voltage $n015 $isink $wcg [expr {max(0.1, $vx - $vin)}] $vin]
                set steered $vx
            } else {
                set vgs [gate_voltage $n015 $ibypass $wcg [expr {max(0.1, $vocm - $vin)}] $vin]
                set steered $vy
            }
            set vin [expr {max(0.05, 0.5 * $vin + 0.5 * ($vcg - $vgs))}]
            set vps [expr {$vsteer + [gate_voltage $steer_table $ipsource $wsteer \
                [expr {max(0.1, $vps - $steered)}] [expr {$vdd - $vps}]]}]
            set need [expr {$ifeedback / 2 + $iboost + $isink - $iocm - $ixcentre - $ipcentre - $ifixed_centre}]
            set step [expr {$need / $ratio}]
            set trim [trimmed_bias $r $sizes $xbias_fingers $trim_fingers [expr {max(1e-12, [dict get $xcentre trim] + $step)}]]
            set vservo [dict get $trim servo]
            if {[converged $previous [list $need $vx $vin $vytail $vps $vservo]]} break
        }
        set obias [trimmed_bias $r $sizes $obias_fingers $out_trim_fingers \
            [trim_current $r $sizes $out_trim_fingers $vservo [dict get $ocentre node]]]
        set low [expr {2 / [drain_gm_id $n1 $isref $servo_width $vservo]}]
        set high [expr {$vdd - 2 / [drain_gm_id $p05 $isref $replica_width [expr {$vdd - $vservo}]]}]
        set centre [dict get $xcentre trim]
        set node [dict get $xcentre node]
        dict set result $mode [dict create vx $vx vy $vy vytail $vytail vg $vg vin $vin vps $vps vcm $vcm \
            vservo $vservo isink $isink iboost $iboost ifeedback $ifeedback ixsource $ixsource \
            ipsource $ipsource ix $ix ir1 $ir1 ir2 $ir2 ioutput $ioutput ibypass $ibypass ifixed $ifixed \
            iocm $iocm isref $isref iload $iload trim $trim obias $obias need $need ratio $ratio xratio $xratio \
            low [expr {$ratio * ([trim_current $r $sizes $trim_fingers $low $node] - $centre)}] \
            high [expr {$ratio * ([trim_current $r $sizes $trim_fingers $high $node] - $centre)}]]
    }
    set amplifier [dict get $result amplifier]
    set bypass [dict get $result bypass]

    # The heavy side's ceiling, the output device current at which the gain
    # node meets the load's saturation edge and the loop loses its gain. A
    # side's y rises by R1 R2 / (R1 + R2) for each ampere more.
    set iload [dict get $amplifier iload]
    set ioutput [dict get $amplifier ioutput]
    set edge [expr {$vdd - 2 / [drain_gm_id $p1 $iload [expr {$load_fingers * $unit_p_w}] \
        [expr {$vdd - [dict get $amplifier vg]}]]}]
    set slope [expr {$r1 * $r2 / ($r1 + $r2)}]
    set below $ioutput
    set above [expr {4 * $ioutput}]
    for {set iteration 0} {$iteration < 50} {incr iteration} {
        set current [expr {($below + $above) / 2}]
        set vy [expr {[dict get $amplifier vy] + $slope * ($current - $ioutput)}]
        if {[output_gate $n015 $wout $vy $vocm $current] < $edge} {
            set below $current
        } else {
            set above $current
        }
    }
    dict set result amplifier ceiling $below

    # Mismatch of each need, of the set point and of the output device's
    # current in bypass
    set scale [mismatch_scale $slopes]
    set sigma [dict create]
    set area_n [expr {$unit_n_w * $unit_n_l}]
    set area_p [expr {$unit_p_w * $unit_p_l}]
    set area_cm [expr {$unit_cm_w * $unit_cm_l}]
    set vp [dict get $r vp]
    set vytail [dict get $amplifier vytail]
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
            boost nfet [drain_lookup $n1 gm_id $vn $vytail] [expr {$boost_fingers * $area_n}] \
            tail_feedback nfet [drain_lookup [mirror_table $drain $tail_feedback_w] gm_id $vn $vytail] [expr {$tail_feedback_fingers * $tail_feedback_w * $unit_n_l}] \
            x_source pfet [drain_lookup $p1 gm_id [dict get $xcentre vsg] [expr {$vdd - [dict get $amplifier vx]}]] [expr {$xsource_fingers * $area_p}] \
            psource pfet [drain_lookup $p1 gm_id [dict get $xcentre vsg] [expr {$vdd - [dict get $amplifier vps]}]] [expr {$psource_fingers * $area_p}] \
            output_source pfet [drain_lookup $p1 gm_id [dict get $ocentre vsg] [expr {$vdd - $vocm}]] [expr {$source_fingers * $area_p}] \
            cm_source pfet [drain_lookup $p05 gm_id [dict get $amplifier vcm] [expr {$vdd - $vocm}]] [expr {$source_cm_fingers * $area_cm}] \
            gain nfet [drain_gm_id $n05 [dict get $bypass iload] $wgain [dict get $bypass vg]] [expr {$wgain * $gain_l}] \
            gain_load pfet [drain_lookup $p1 gm_id $vp [expr {$vdd - [dict get $bypass vg]}]] [expr {$load_fingers * $area_p}]] {
        dict set sigma $device [expr {[dict get $scale $type] * $gm_id / sqrt($area)}]
    }
    set setpoint {nbias -1 pbias_leg 1 pbias -1 servo_reference 1 servo_diode -1 servo_mirror 1 cm_source 1 replica -1}
    set xleg [expr {[dict get $xcentre leg] / $xdiode}]
    set oleg [expr {[dict get $ocentre leg] / $odiode}]
    set xchain {nbias -1 x_diode -1}
    set ochain {nbias -1 o_diode -1 output_source 1}
    foreach mode {amplifier bypass} {
        set m [dict get $result $mode]
        # Each part {kind current chain}
        set parts [list \
            feedback [expr {[dict get $m ifeedback] / 2}] {nbias -1 tail_feedback 1} \
            sink [dict get $m isink] {nbias -1 sink 1} \
            boost [dict get $m iboost] {nbias -1 boost 1}]
        foreach {kind device} {ixsource x_source ipsource psource} {
            set current [dict get $m $kind]
            lappend parts $kind [expr {$current * $xleg}] [concat $xchain $device 1 x_leg 1] \
                $kind [expr {$current * (1 - $xleg)}] [concat $xchain $device 1 x_trim 1]
        }
        lappend parts ifixed [expr {[dict get $m ifixed] * $oleg}] [concat $ochain o_leg 1] \
            ifixed [expr {[dict get $m ifixed] * (1 - $oleg)}] [concat $ochain output_trim 1] \
            iocm [dict get $m iocm] $setpoint

        # The need is each side's average; the output device's current in
        # bypass, T0/2 - X, is one side's, with the servo's share f of the
        # common need taken off X, and y's difference between the sides,
        # from the x sources' static part through R1 and from the gain
        # stages' offset at x, split over both R2 at ytail
        set f [expr {[dict get $m xratio] / [dict get $m ratio]}]
        set k [expr {$r1 / (2 * $r2)}]
        set need_terms {}
        set output_terms {}
        foreach {kind current chain} $parts {
            set sign [expr {$kind in {feedback sink boost} ? 1 : -1}]
            lappend need_terms $current [expr {$sign / 2.0}] [expr {$sign / 2.0}] $chain
            switch -- $kind {
                feedback {lassign [list [expr {(1 - $f) / 2}] [expr {(1 - $f) / 2}]] own other}
                ixsource {lassign [list [expr {-1 - $k + $f / 2}] [expr {$k + $f / 2}]] own other}
                ipsource {lassign [list [expr {-1 + $f / 2}] [expr {$f / 2}]] own other}
                default {lassign [list [expr {-$sign * $f / 2}] [expr {-$sign * $f / 2}]] own other}
            }
            lappend output_terms $current $own $other $chain
        }
        set gain_gm_id [drain_gm_id $n05 [dict get $m iload] $wgain [dict get $m vg]]
        lappend output_terms [expr {1 / ($gain_gm_id * $r2)}] 0.5 -0.5 {gain_load 1 gain -1}
        dict set result $mode sigma [side_sigma $sigma $need_terms]
        dict set result $mode output_sigma [side_sigma $sigma $output_terms]
    }
    set amplifier [dict get $result amplifier]
    set bypass [dict get $result bypass]
    dict set result setpoint_sigma [need_sigma $sigma [list [dict get $amplifier iocm] 1 $setpoint]]

    # Common-mode loop's room below its current for the step and above it
    # for the mismatch, in both modes
    foreach mode {amplifier bypass} {
        set iocm [dict get [set $mode] iocm]
        set margin [expr {3 * [dict get $result setpoint_sigma] + $cm_step}]
        dict set $mode loop [dict create current $iocm maximum $iocm_max below [expr {$iocm - $margin}] \
            above [expr {$iocm_max - $iocm - 3 * [dict get $result setpoint_sigma]}]]
    }

    foreach {key value} [list r1 $r1 r2 $r2 rb $rb rshift $rshift ivref $ivref vocm $vocm vcg $vcg icg $icg \
            vrb $vrb ips $ips vsd $vsd itail $itail vtail $vtail vcmfb $vcmfb iocm_max $iocm_max \
            icopy $icopy ibleed $ibleed ioff $ioff vcopy $vcopy vsteer $vsteer vshift $vshift \
            xcentre $xcentre ocentre $ocentre ifixed $ifixed_centre servo_low $low servo_high $high \
            amplifier $amplifier bypass $bypass sigma $sigma] {
        dict set result $key $value
    }
    return $result
}

# The drain table of an nfet mirror on nbias of a finger width at 1 um:
# the unit table at the unit finger, the 4 um table at any other
proc logrex::sizing::mirror_table {drain width} {
    variable unit_table_width
    if {abs($width - $unit_table_width) < 1e-9} {
        return [dict get $drain nfet unit]
    }
    dict get $drain nfet 1
}

# The drain table of a type at a length, which the tables must hold
proc logrex::sizing::length_table {drain type length} {
    set key [format %g $length]
    if {![dict exists $drain $type $key]} {
        error "logrex: sizing: no drain table of $type at L = $key um"
    }
    dict get $drain $type $key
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

namespace eval logrex::sizing {
    # Devices that both halves share, whose mismatch no average over the
    # halves lessens
    variable shared {nbias pbias_leg pbias servo_reference servo_diode servo_mirror replica
        x_leg x_diode x_trim o_leg o_diode output_trim tail_feedback}
}

# Standard deviation of a sum of currents, each {current sign chain} with
# its chain of {device coefficient}, devices of one half averaged over both
proc logrex::sizing::need_sigma {sigma terms} {
    set halves {}
    foreach {current sign chain} $terms {
        lappend halves $current [expr {$sign / 2.0}] [expr {$sign / 2.0}] $chain
    }
    side_sigma $sigma $halves
}

# Standard deviation of a sum of currents of one half, each
# {current own other chain}: own weighs the device of this half, other the
# same device of the other half, and a shared device takes both
proc logrex::sizing::side_sigma {sigma terms} {
    variable shared
    set sums [dict create]
    foreach {current own other chain} $terms {
        foreach {device coefficient} $chain {
            if {![dict exists $sigma $device]} {
                error "logrex: sizing: no mismatch for device $device"
            }
            if {$device in $shared} {
                set parts [list $device [expr {$own + $other}]]
            } else {
                set parts [list $device $own $device:other $other]
            }
            foreach {key weight} $parts {
                set before [expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}]
                dict set sums $key [expr {$before + $weight * $coefficient * $current}]
            }
        }
    }
    set variance 0.0
    dict for {key sum} $sums {
        set device [lindex [split $key :] 0]
        set variance [expr {$variance + ($sum * [dict get $sigma $device]) ** 2}]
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

namespace eval logrex::sizing {
    # Junction capacitance a finger's width adds to a node, from the kit's cj
    # and cjswg over a 0.29 um diffusion shared by two fingers, at zero bias
    variable junction {n 0.43e-15 p 0.35e-15}

    # Gate overlap a finger's width adds between gate and drain
    variable overlap 0.3e-15

    # Devices that must stay saturated
    variable saturated {
        sink common_gate x_source psource steer gain_load output_device output_source
        cm_tail tail_feedback boost copy_sink xbias_leg obias_leg servo_mirror servo_replica
    }
}

# PREDICTIONS

# Every figure of the sized front end at one corner of the limits, the
# distortion figures only when asked
proc logrex::sizing::evaluate {sizes tables drain kit corner slopes {distortion 1}} {
    set name [dict get $corner name]
    set values [kit_values $kit [corner_values $corner]]
    set b [bias $sizes [dict get $drain $name] $corner $values $slopes]
    set p [operating_points $sizes $tables $b $name]
    set r [dict create name $name temperature [dict get $corner temp] bias $b]
    foreach key {r1 r2 rb vcg vocm} {
        dict set r $key [dict get $b $key]
    }
    foreach key {vx vy vytail vg vin vps vservo ir1 isink iboost ifeedback ix ioutput ceiling} {
        dict set r $key [dict get $b amplifier $key]
    }
    foreach key {vx vy vytail vg vin vps vservo ir1 iboost ioutput} {
        dict set r ${key}_bypass [dict get $b bypass $key]
    }
    set r [dict merge $r [capacitances $sizes $p $values] [branches $b]]
    set r [dict merge $r [small_signal $sizes $p $r]]
    dict set r noise [noise [noise_terms $sizes $tables $p $r]]
    set r [dict merge $r [loops $sizes $tables $p $r $values]]
    set bias [expr {[dict get $b bypass isink] + [dict get $b bypass iboost]}]
    dict set r bypass_bias $bias
    if {$distortion} {
        set r [dict merge $r [distortion $sizes $tables $p $r]]
    }
    return $r
}

# Small-signal points of every device from the gm/Id tables at the
# currents of the operating point
proc logrex::sizing::operating_points {sizes tables b name} {
    dict with sizes {}
    set n1 [dict get $tables [table_name nfet $name 1]]
    set n05 [dict get $tables [table_name nfet $name 0.5]]
    set n015 [dict get $tables [table_name nfet $name 0.15]]
    set p1 [dict get $tables [table_name pfet $name 1]]
    set p05 [dict get $tables [table_name pfet $name 0.5]]
    set a [dict get $b amplifier]
    set y [dict get $b bypass]
    set bypass_current [expr {[dict get $y isink] + [dict get $y iboost]}]
    set itail [dict get $b itail]
    dict create \
        gain [point $n05 [dict get $a iload] [expr {$gain_fingers * $gain_w}]] \
        cg [point $n015 [dict get $a isink] [expr {$cg_fingers * $cg_w}]] \
        sink [point $n1 [dict get $a isink] [expr {$sink_fingers * $unit_n_w}]] \
        x_source [point $p1 [dict get $a ixsource] [expr {$xsource_fingers * $unit_p_w}]] \
        psource [point $p1 [dict get $a ipsource] [expr {$psource_fingers * $unit_p_w}]] \
        out [point $n015 [dict get $a ioutput] [expr {$out_fingers * $out_w}]] \
        load [point $p1 [dict get $a iload] [expr {$load_fingers * $unit_p_w}]] \
        fixed [point $p1 [dict get $a ifixed] [expr {$source_fingers * $unit_p_w}]] \
        cm_source [point $p05 [dict get $a iocm] [expr {$source_cm_fingers * $unit_cm_w}]] \
        pair [point $n05 [expr {$itail / 2}] [expr {$cm_fingers * $cm_w}]] \
        cmfb [point $p05 $itail [expr {$cmfb_fingers * $unit_cm_w}]] \
        replica [point $p05 [dict get $a isref] [expr {$servo_cm_fingers * $unit_cm_w}]] \
        boost [point $n1 $bypass_current [expr {($sink_fingers + $boost_fingers) * $unit_n_w}]] \
        bypass [point $n015 $bypass_current [expr {$cg_fingers * $cg_w}]]
}

# Margin of a device over its saturation voltage, at the V_GS with which it
# carries its current at its V_DS. A source above the body thus counts as
# one at the body with the same overdrive.
proc logrex::sizing::drain_margin {table current width vds} {
    set at [expr {max([lindex [dict get $table vds] 0], $vds)}]
    set vgs [drain_vgs $table [expr {$current / $width}] $at]
    expr {$vds - [drain_saturation $table $vgs]}
}

# Saturation margin of each device that must stay saturated at one corner,
# from its drain tables, the lesser of both modes where it works in both.
# The steering device and the common-gate device are those of the side in
# use, M_amp and the steering device into x in amplifier mode, M_byp and
# the one into y in bypass, and copy the copy device under vcg.
proc logrex::sizing::saturation_margins {sizes drain b vdd} {
    dict with sizes {}
    set n1 [dict get $drain nfet unit]
    set n015 [dict get $drain nfet 0.15]
    set p1 [dict get $drain pfet 1]
    set p05 [dict get $drain pfet 0.5]
    set steer_table [length_table $drain pfet $steer_l]
    set vocm [dict get $b vocm]
    set mirror [expr {$servo_fingers * $unit_n_w}]
    set replica [expr {$servo_cm_fingers * $unit_cm_w}]
    set cases [dict create]
    foreach mode {amplifier bypass} {
        set m [dict get $b $mode]
        if {$mode eq "amplifier"} {
            set pair [list [dict get $m isink] [expr {[dict get $m vx] - [dict get $m vin]}]]
            set steered [dict get $m vx]
            set boosted [dict get $m vytail]
        } else {
            set pair [list [dict get $m ibypass] [expr {$vocm - [dict get $m vin]}]]
            set steered [dict get $m vy]
            set boosted [dict get $m vin]
        }
        foreach {device table current width vds} [list \
                sink $n1 [dict get $m isink] [expr {$sink_fingers * $unit_n_w}] [dict get $m vin] \
                common_gate $n015 [lindex $pair 0] [expr {$cg_fingers * $cg_w}] [lindex $pair 1] \
                x_source $p1 [dict get $m ixsource] [expr {$xsource_fingers * $unit_p_w}] [expr {$vdd - [dict get $m vx]}] \
                psource $p1 [dict get $m ipsource] [expr {$psource_fingers * $unit_p_w}] [expr {$vdd - [dict get $m vps]}] \
                steer $steer_table [dict get $m ipsource] [expr {$steer_fingers * $steer_w}] [expr {[dict get $m vps] - $steered}] \
                gain_load $p1 [dict get $m iload] [expr {$load_fingers * $unit_p_w}] [expr {$vdd - [dict get $m vg]}] \
                output_device $n015 [dict get $m ioutput] [expr {$out_fingers * $out_w}] [expr {$vocm - [dict get $m vy]}] \
                output_source $p1 [dict get $m ifixed] [expr {$source_fingers * $unit_p_w}] [expr {$vdd - $vocm}] \
                cm_tail $n1 [dict get $b itail] [expr {$tail_fingers * $unit_n_w}] [dict get $b vtail] \
                tail_feedback [mirror_table $drain $tail_feedback_w] [dict get $m ifeedback] [expr {$tail_feedback_fingers * $tail_feedback_w}] [dict get $m vytail] \
                boost $n1 [dict get $m iboost] [expr {$boost_fingers * $unit_n_w}] $boosted \
                copy_sink $n1 [dict get $b icopy] [expr {$copy_sink_fingers * $unit_n_w}] [dict get $b vcopy] \
                copy $n015 [dict get $b icopy] [expr {$copy_fingers * $cg_w}] [expr {[dict get $b vsteer] - [dict get $b vcopy]}] \
                xbias_leg $n1 [dict get $m trim leg] [expr {$xbias_fingers * $unit_n_w}] [dict get $m trim node] \
                obias_leg $n1 [dict get $m obias leg] [expr {$obias_fingers * $unit_n_w}] [dict get $m obias node] \
                servo_mirror $n1 [dict get $m isref] $mirror [dict get $m vservo] \
                servo_replica $p05 [dict get $m isref] $replica [expr {$vdd - [dict get $m vservo]}]] {
            dict lappend cases $device [drain_margin $table $current $width $vds]
        }
    }
    set margins [dict create]
    dict for {device least} $cases {
        dict set margins $device [tcl::mathfunc::min {*}$least]
    }
    return $margins
}

# Node capacitances of one half
proc logrex::sizing::capacitances {sizes p values} {
    variable junction
    variable overlap
    dict with sizes {}
    set jn [dict get $junction n]
    set jp [dict get $junction p]
    set wcg [expr {$cg_fingers * $cg_w}]
    set wsink [expr {$sink_fingers * $unit_n_w}]
    set wx [expr {$xsource_fingers * $unit_p_w}]
    set wsteer [expr {$steer_fingers * $steer_w}]
    set wload [expr {$load_fingers * $unit_p_w}]
    set wg [expr {$gain_fingers * $gain_w}]
    set wout [expr {$out_fingers * $out_w}]
    set wsources [expr {$source_fingers * $unit_p_w + $source_cm_fingers * $unit_cm_w}]
    set poly 0.106e-15
    set cr1 [expr {$poly * $r1_segments * $fb_w * $fb_l}]
    set cr2 [expr {$poly * $r2_segments * $fb_w * $fb_l}]
    # M_byp's gate overlap stands in for the C_gd inside M_amp's C_gg. The
    # boost's switch to the input node and the steering devices' drains on
    # x and y add their junctions.
    set wire [dict get $values wire]
    set cnode [expr {[dict get $p cg cgg] + $jn * ($wcg + $boost_switch_w) + ($jn + $overlap) * $wsink + [dict get $wire inp]}]
    set cx [expr {($overlap + $jn) * $wcg + ($jp + $overlap) * ($wx + $wsteer) + [dict get $p gain cgg] - $overlap * $wg \
        + $cr1 / 2 + [dict get $wire x_p]}]
    set cgate [expr {$jn * $wg + ($jp + $overlap) * $wload + [dict get $wire gain_p]}]
    set cy [expr {$jn * $wout + ($jp + $overlap) * $wsteer + $cr1 / 2 + $cr2 + [dict get $wire y_p]}]
    set cout [expr {$jn * ($wout + $wcg) + ($jp + $overlap) * $wsources + 2 * [dict get $p pair cgg] + 50e-15 \
        + [dict get $wire outp]}]
    set rcc [expr {$cc_zero_segments * [segment $values high_po $cc_zero_w $cc_zero_l 27]}]
    dict create cnode $cnode cx $cx cgate $cgate cy $cy cout $cout cc [mim $values $cc_w $cc_l] rcc $rcc
}

# Amplifier and bypass response of one half at C_s 1 and 2 pF, a unit
# current into in, the load's half at out
proc logrex::sizing::small_signal {sizes p r} {
    variable overlap
    dict with sizes {}
    dict with r {}
    set wg [expr {$gain_fingers * $gain_w}]
    set wout [expr {$out_fingers * $out_w}]
    set gload 2e-3
    set goutput [expr {$gload + [dict get $p fixed gds] + [dict get $p cm_source gds]}]
    set result [dict create]
    foreach cs {1e-12 2e-12} {
        set elements [concat [input_elements x [dict get $p cg] [dict get $p sink gds] [expr {2 * $cs + $cnode}]] [list \
            [list c x 0 $cx] \
            [list g x 0 [dict get $p x_source gds]] \
            [list g x y [expr {1 / $r1}]] \
            [list c x nulling $cc] \
            [list g nulling gate [expr {1 / $rcc}]] \
            [list c x gate [expr {$overlap * $wg}]] \
            [list gm gate 0 x 0 [dict get $p gain gm]] \
            [list g gate 0 [expr {[dict get $p gain gds] + [dict get $p load gds]}]] \
            [list c gate 0 $cgate] \
            [list gm out y gate y [dict get $p out gm]] \
            [list gm out y 0 y [dict get $p out gmb]] \
            [list g out y [dict get $p out gds]] \
            [list c gate y [expr {[dict get $p out cgg] - 2 * $overlap * $wout}]] \
            [list c gate out [expr {$overlap * $wout}]] \
            [list g y 0 [expr {1 / $r2}]] \
            [list c y 0 $cy] \
            [list g out 0 $goutput] \
            [list c out 0 $cout]]]
        set amplifier [response {in x nulling gate y out} $elements in out $gload]
        set pole [input_pole [expr {[dict get $p cg gm] + [dict get $p cg gmb]}] $cs $cnode]
        set bypass_elements [concat [input_elements out [dict get $p bypass] [dict get $p boost gds] [expr {2 * $cs + $cnode}]] [list \
            [list g out 0 $goutput] \
            [list c out 0 $cout]]]
        set bypass [response {in out} $bypass_elements in out $gload]
        set key [expr {$cs == 1e-12 ? "1p" : "2p"}]
        dict set result ac $key [dict create amplifier $amplifier bypass $bypass input_pole $pole]
    }
    set follower [follower [dict get $p out] $r2]
    dict set result loop_pole [expr {$follower / (2 * acos(-1) * $r1 * $cc)}]
    dict set result follower $follower
    return $result
}

# Noise terms of amplifier mode at C_s 2 pF
proc logrex::sizing::noise_terms {sizes tables p r} {
    dict with sizes {}
    set name [dict get $r name]
    set temperature [dict get $r temperature]
    set nn015 [noise_model $tables nfet $name 0.15 $temperature]
    set nn1 [noise_model $tables nfet $name 1 $temperature]
    set np1 [noise_model $tables pfet $name 1 $temperature]
    set np05 [noise_model $tables pfet $name 0.5 $temperature]
    set device {{point model length {share 1}} {
        list [dict get $point gm] [dict get $model gamma] [dict get $model flicker_1k] \
            [dict get $model exponent] [expr {[dict get $point w] * $length}] $share
    }}
    # xbias and obias and their trims feed both halves alike, so their
    # noise is common mode and leaves the differential output
    dict create temperature $temperature low 1e3 high 100e6 gain 10 \
        capacitance [expr {4e-12 + [dict get $r cnode]}] \
        common_gate [apply $device [dict get $p cg] $nn015 $cg_l] \
        sources [list [apply $device [dict get $p sink] $nn1 1] [apply $device [dict get $p x_source] $np1 1] \
            [apply $device [dict get $p psource] $np1 1]] \
        resistors [list [dict get $r r1]] \
        output [list [apply $device [dict get $p fixed] $np1 1] [apply $device [dict get $p cm_source] $np05 0.5]]
}

# Common-mode loop and servo
proc logrex::sizing::loops {sizes tables p r values} {
    dict with sizes {}
    set pi [expr {acos(-1)}]
    set kc [expr {double($source_cm_fingers) / $cmfb_fingers}]
    set result [dict create cm_crossover [expr {$kc * [dict get $p pair gm] / (2 * $pi * [dict get $r cout])}]]
    set ccmfb [expr {[dict get $p cmfb cgg] + 2 * [dict get $p cm_source cgg] + [dict get $p replica cgg] \
        + [dict get $values wire cmfb]}]
    dict set result cm_pole [expr {[dict get $p cmfb gm] / (2 * $pi * $ccmfb)}]
    set cservo [expr {$servo_c_units * [mim $values $servo_c_w $servo_c_l]}]
    set resistance [expr {$servo_zero_segments * [segment $values high_po $servo_zero_w $servo_zero_l [dict get $r temperature]]}]
    dict set result servo_zero [expr {1 / (2 * $pi * $resistance * $cservo)}]
    set sense [expr {double($servo_cm_fingers) / $source_cm_fingers}]
    # The servo node moves the x sources and the output sources together in
    # both modes, and the tail holds the sum of both R2 currents, so the
    # cm sources take what both add, once
    set b [dict get $r bias]
    set n1 [dict get $tables [table_name nfet [dict get $r name] 1]]
    foreach mode {amplifier bypass} {
        set state [dict get $b $mode trim]
        # A trim driven to its end, as with iref doubled, keeps a nanoampere
        # so that the table still holds its density
        set trim [expr {max([dict get $state trim], 1e-9)}]
        set gm [expr {[dict get [point $n1 $trim [expr {$trim_fingers * $trim_w}]] gm]}]
        set steer [expr {[dict get $b $mode ratio] * $gm}]
        dict set result servo_crossover $mode [expr {$sense * $steer / (2 * $pi * $cservo)}]
    }
    return $result
}

# Largest inputs at 1% THD, bypass from the pair and amplifier mode from
# the output devices' bias
proc logrex::sizing::distortion {sizes tables p r} {
    dict with sizes {}
    set name [dict get $r name]
    set n015 [dict get $tables [table_name nfet $name 0.15]]
    set bypass [dict get $p bypass]
    set eta [expr {[dict get $bypass gmb] / [dict get $bypass gm]}]
    set model [dict merge [current_grid $n015 [expr {$cg_fingers * $cg_w}]] [dict create cnode [dict get $r cnode] \
        cs 2e-12 isink [dict get $r bypass_bias] vin [dict get $r vin_bypass] eta $eta vcg [dict get $r vcg]]]
    set amplitudes {}
    for {set step 4} {$step <= 24} {incr step} {
        lappend amplitudes [expr {$step * 25e-6}]
    }
    set result [dict create]
    dict set result thd_input [crossing $amplitudes [list logrex::sizing::bypass_thd $model 0]]
    dict set result thd_unipolar [crossing $amplitudes [list logrex::sizing::bypass_thd $model 1]]
    set amplitudes {}
    for {set step 4} {$step <= 24} {incr step} {
        lappend amplitudes [expr {$step * 2.5e-6}]
    }
    dict set result thd_amplifier [crossing $amplitudes [list logrex::sizing::amplifier_thd [dict get $r ioutput] [dict get $r ceiling] 10]]
    return $result
}

# The front end at tt with the compensation MiM four times larger, and
# with every mirrored current doubled
proc logrex::sizing::faults {sizes tables drain kit corner slopes} {
    set larger [dict replace $sizes cc_w [expr {2 * [dict get $sizes cc_w]}] cc_l [expr {2 * [dict get $sizes cc_l]}]]
    set doubled [dict replace $corner iref [expr {2 * [dict get $corner iref]}]]
    dict create mim [evaluate $larger $tables $drain $kit $corner $slopes 0] \
        mirror [evaluate $sizes $tables $drain $kit $doubled $slopes 0]
}

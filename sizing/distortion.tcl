# DISTORTION

# Distortion of one period of samples, harmonics 2 to 7 over the first
proc logrex::sizing::thd {samples} {
    set count [llength $samples]
    set pi [expr {acos(-1)}]
    set powers {}
    for {set harmonic 1} {$harmonic <= 7} {incr harmonic} {
        set re 0.0
        set im 0.0
        set index 0
        foreach sample $samples {
            set phase [expr {2 * $pi * $harmonic * $index / $count}]
            set re [expr {$re + $sample * cos($phase)}]
            set im [expr {$im + $sample * sin($phase)}]
            incr index
        }
        lappend powers [expr {$re * $re + $im * $im}]
    }
    set sum 0.0
    foreach power [lrange $powers 1 end] {
        set sum [expr {$sum + $power}]
    }
    expr {100 * sqrt($sum / [lindex $powers 0])}
}

# Peak-to-peak input at the first 1% THD over a list of amplitudes,
# linear between the two around the crossing, or the largest as a bound
proc logrex::sizing::crossing {amplitudes command} {
    set previous ""
    foreach amplitude $amplitudes {
        set value [{*}$command $amplitude]
        if {$value >= 1.0} {
            if {$previous eq ""} {
                return [dict create value $amplitude bound below]
            }
            lassign $previous low low_value
            set share [expr {(1.0 - $low_value) / ($value - $low_value)}]
            return [dict create value [expr {$low + $share * ($amplitude - $low)}] bound none]
        }
        set previous [list $amplitude $value]
    }
    dict create value [lindex $amplitudes end] bound above
}

# Bypass THD of the common-gate pair at 10 MHz: both source nodes with
# their capacitance and C_s between them, the sinks constant and the
# pair's current from the table with the body effect as a threshold shift.
# The trapezoidal rule with Newton steps keeps the fast common mode of the
# small node capacitance stable.
proc logrex::sizing::bypass_thd {model unipolar amplitude} {
    set period 1e-7
    set steps 1000
    set h [expr {$period / $steps}]
    set cnode [dict get $model cnode]
    set cs [dict get $model cs]
    set isink [dict get $model isink]
    set a [expr {$cnode + $cs}]
    set b $cs
    set determinant [expr {$a * $a - $b * $b}]
    set pi [expr {acos(-1)}]
    set offset [expr {$unipolar ? $amplitude / 2.0 : 0.0}]
    set vp [dict get $model vin]
    set vn $vp
    set samples {}
    set input [expr {$offset}]
    lassign [lookup_current $model $vp] ip
    lassign [lookup_current $model $vn] in
    set fp [expr {($a * ($input + $ip - $isink) + $b * (-$input + $in - $isink)) / $determinant}]
    set fn [expr {($b * ($input + $ip - $isink) + $a * (-$input + $in - $isink)) / $determinant}]
    for {set step 1} {$step <= 2 * $steps} {incr step} {
        set input [expr {$offset + $amplitude / 2.0 * sin(2 * $pi * $step / $steps)}]
        set xp $vp
        set xn $vn
        for {set iteration 0} {$iteration < 4} {incr iteration} {
            lassign [lookup_current $model $xp] ip sp
            lassign [lookup_current $model $xn] in sn
            set gp [expr {($a * ($input + $ip - $isink) + $b * (-$input + $in - $isink)) / $determinant}]
            set gn [expr {($b * ($input + $ip - $isink) + $a * (-$input + $in - $isink)) / $determinant}]
            set rp [expr {$xp - $vp - $h / 2 * ($fp + $gp)}]
            set rn [expr {$xn - $vn - $h / 2 * ($fn + $gn)}]
            set j11 [expr {1 - $h / 2 * $a * $sp / $determinant}]
            set j12 [expr {-$h / 2 * $b * $sn / $determinant}]
            set j21 [expr {-$h / 2 * $b * $sp / $determinant}]
            set j22 [expr {1 - $h / 2 * $a * $sn / $determinant}]
            set jd [expr {$j11 * $j22 - $j12 * $j21}]
            set xp [expr {$xp - ($j22 * $rp - $j12 * $rn) / $jd}]
            set xn [expr {$xn - ($j11 * $rn - $j21 * $rp) / $jd}]
        }
        lassign [lookup_current $model $xp] ip
        lassign [lookup_current $model $xn] in
        set vp $xp
        set vn $xn
        set fp [expr {($a * ($input + $ip - $isink) + $b * (-$input + $in - $isink)) / $determinant}]
        set fn [expr {($b * ($input + $ip - $isink) + $a * (-$input + $in - $isink)) / $determinant}]
        if {$step > $steps} {
            lappend samples [expr {$ip - $in}]
        }
    }
    thd $samples
}

# Currents of a device of width um on a 1 mV grid of V_GS, from its table
proc logrex::sizing::current_grid {table width} {
    set grid {}
    set start [lindex [dict get $table vgs] 0]
    for {set vgs $start} {$vgs <= [lindex [dict get $table vgs] end]} {set vgs [expr {$vgs + 1e-3}]} {
        lappend grid [expr {$width * [interpolate [dict get $table vgs] [dict get $table id_w] $vgs]}]
    }
    dict create grid $grid grid_start $start
}

# Pair current at a source voltage and its slope, from a 1 mV grid
proc logrex::sizing::lookup_current {model source} {
    set rise [expr {1 + [dict get $model eta]}]
    set vgs [expr {[dict get $model vcg] - $source * $rise}]
    set grid [dict get $model grid]
    set position [expr {($vgs - [dict get $model grid_start]) / 1e-3}]
    if {$position <= 0} {
        return {0.0 0.0}
    }
    set index [expr {int($position)}]
    if {$index >= [llength $grid] - 1} {
        return [list [lindex $grid end] 0.0]
    }
    set share [expr {$position - $index}]
    set low [lindex $grid $index]
    set high [lindex $grid [expr {$index + 1}]]
    list [expr {$low * (1 - $share) + $high * $share}] [expr {-($high - $low) / 1e-3 * $rise}]
}

# Amplifier-mode THD with the loop holding the output current at ten
# times the input until the weaker output device runs out of bias or the
# stronger one reaches its ceiling
proc logrex::sizing::amplifier_thd {bias ceiling gain amplitude} {
    set samples {}
    set pi [expr {acos(-1)}]
    for {set step 0} {$step < 400} {incr step} {
        set input [expr {$amplitude / 2.0 * (1 + sin(2 * $pi * $step / 400))}]
        set up [expr {min($ceiling, $bias + $gain * $input)}]
        set down [expr {max(0.0, $bias - $gain * $input)}]
        lappend samples [expr {$up - $down}]
    }
    thd $samples
}

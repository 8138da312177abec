source [file join [file dirname [file normalize [info script]]] common.tcl]

# Fake of tests/cases/frontend_switch.spice, a first-order step by default
proc switch_fake {gain_amp gain_byp {changes {}}} {
    set values [dict merge {TAU 100e-9 SLOW_TAU 5e-6 SLOW_SHARE 0 CM_GAIN 1e3 CM_TAU 100e-9} $changes]
    fake switch [dict merge $values [list GAIN_AMP $gain_amp GAIN_BYP $gain_byp]]
}

# Lines "switch from mode 0 V: settles 1% in 3.9e-07 s", keyed by the first mode
proc direction_settling {output} {
    set settling [dict create]
    foreach {-> mode value} [regexp -all -inline -line {^switch from mode (\S+) V: settles 1% in (\S+) s$} $output] {
        dict set settling $mode $value
    }
    return $settling
}

proc overshoot_pct {zeta} {
    expr {100 * exp(-acos(-1) * $zeta / sqrt(1 - $zeta ** 2))}
}

# SETTLING OF THE MODE SWITCH

test frontend-switch-1.1 {an RC of 100 ns with gains 1 and 2 settles in tau ln 50 up and tau ln 100 down, the worse printed} -body {
    set output [bench_output tb_switch rc_up [switch_fake 1 2]]
    set figures [bench_figures $output {iout_amp settle_s glitch_pct}]
    set settling [direction_settling $output]
    puts "switch: RC, gains 1 and 2, reads [dict get $settling 0] s up, [dict get $settling 1.8] s down,\
        settle_s [dict get $figures settle_s] s, closed form [format %.6g [expr {100e-9 * log(100)}]] s"
    list [near [dict get $figures iout_amp] 10e-6] [within [dict get $settling 0] [expr {100e-9 * log(50)}] 0.05] \
        [within [dict get $settling 1.8] [expr {100e-9 * log(100)}] 0.05] \
        [within [dict get $figures settle_s] [expr {100e-9 * log(100)}] 0.05]
} -result {1 1 1 1}

test frontend-switch-1.2 {an RC of 100 ns with gains 2 and 1 settles in tau ln 100 up and tau ln 50 down, the worse printed} -body {
    set output [bench_output tb_switch rc_down [switch_fake 2 1]]
    set figures [bench_figures $output {iout_amp settle_s}]
    set settling [direction_settling $output]
    list [near [dict get $figures iout_amp] 20e-6] [within [dict get $settling 0] [expr {100e-9 * log(100)}] 0.05] \
        [within [dict get $settling 1.8] [expr {100e-9 * log(50)}] 0.05] \
        [within [dict get $figures settle_s] [expr {100e-9 * log(100)}] 0.05]
} -result {1 1 1 1}

test frontend-switch-1.3 {a 5% second component of 5 us prints no settle_s and says why} -body {
    set output [bench_output tb_switch slow_tail [switch_fake 1 2 {SLOW_SHARE 0.05}]]
    set figures [bench_figures $output {iout_amp glitch_pct}]
    list [dict exists $figures settle_s] [regexp -line {^switch from mode \S+ V: the tail is over 0.2 % away so settle_s is not printed$} $output]
} -result {0 1}

# A component of 1 s stays where the first mode left it, so the tail lies
# SHARE times the step from the new level, twice the step's share of the
# level of 10 uA after a switch down from 20 uA
foreach {number share printed} {1.4 0.0019 1 1.5 0.0021 0} {
    test frontend-switch-$number "a tail of [expr {$share * 100}]% of the .op level [expr {$printed ? {prints} : {prints no}}] settle_s" -body {
        set output [bench_output tb_switch tail_$share [switch_fake 1 2 [list SLOW_TAU 1 SLOW_SHARE $share]]]
        set figures [bench_figures $output iout_amp]
        dict exists $figures settle_s
    } -result $printed
}

# GLITCH

# Lines "switch from mode 0 V: 1e-06 A beyond the two .op levels", keyed by the first mode
proc direction_excursions {output} {
    set excursions [dict create]
    foreach {-> mode value} [regexp -all -inline -line {^switch from mode (\S+) V: (\S+) A beyond the two .op levels$} $output] {
        dict set excursions $mode $value
    }
    return $excursions
}

# The new mode's damping rings after each switch, on a step of 10 uA
foreach {number zeta_amp zeta_byp} {2.1 0.3 0.6 2.2 0.6 0.3 2.3 0.6 0.6} {
    test frontend-switch-$number "a second-order step of damping $zeta_amp and $zeta_byp overshoots by the larger closed form" -body {
        set output [bench_output tb_switch ringing_${zeta_amp}_$zeta_byp \
            [fake switch_ringing [list GAIN_AMP 1 GAIN_BYP 2 ZETA_AMP $zeta_amp ZETA_BYP $zeta_byp]]]
        set figures [bench_figures $output glitch_pct]
        set excursions [direction_excursions $output]
        set zeta [expr {min($zeta_amp, $zeta_byp)}]
        puts "switch: damping $zeta_amp and $zeta_byp reads glitch_pct [dict get $figures glitch_pct],\
            closed form [format %.6g [overshoot_pct $zeta]]"
        list [within [dict get $figures glitch_pct] [overshoot_pct $zeta] 0.05] \
            [within [dict get $excursions 0] [expr {10e-6 * [overshoot_pct $zeta_byp] / 100}] 0.05] \
            [within [dict get $excursions 1.8] [expr {10e-6 * [overshoot_pct $zeta_amp] / 100}] 0.05]
    } -result {1 1 1}
}

test frontend-switch-2.4 {an RC step reads no glitch} -body {
    dict get [bench_figures [bench_output tb_switch rc_glitch [switch_fake 1 2]] glitch_pct] glitch_pct
} -result 0

# COMMON-MODE STEP

# Lines "common-mode step at mode 0 V: ... so overshoot 37.2 %", keyed by the mode
proc mode_overshoots {output} {
    set overshoots [dict create]
    foreach {-> mode value} [regexp -all -inline -line {^common-mode step at mode (\S+) V: .* so overshoot (\S+) %$} $output] {
        dict set overshoots $mode $value
    }
    return $overshoots
}

foreach {number zeta_amp zeta_byp} {3.1 0.3 0.6 3.2 0.6 0.3 3.3 0.6 0.6} {
    test frontend-switch-$number "a second-order common mode of damping $zeta_amp and $zeta_byp prints the larger overshoot" -body {
        set output [bench_output tb_switch common_${zeta_amp}_$zeta_byp [fake common_step [list ZETA_AMP $zeta_amp ZETA_BYP $zeta_byp]]]
        set figures [bench_figures $output cm_overshoot_pct]
        set overshoots [mode_overshoots $output]
        set zeta [expr {min($zeta_amp, $zeta_byp)}]
        puts "switch: common-mode damping $zeta_amp and $zeta_byp reads [dict get $figures cm_overshoot_pct] %,\
            closed form [format %.6g [overshoot_pct $zeta]] %"
        list [within [dict get $figures cm_overshoot_pct] [overshoot_pct $zeta] 0.05] \
            [within [dict get $overshoots 0] [overshoot_pct $zeta_amp] 0.05] [within [dict get $overshoots 1.8] [overshoot_pct $zeta_byp] 0.05]
    } -result {1 1 1}
}

test frontend-switch-3.4 {a first-order common mode reads no overshoot} -body {
    dict get [bench_figures [bench_output tb_switch common_rc [switch_fake 1 2]] cm_overshoot_pct] cm_overshoot_pct
} -result 0

test frontend-switch-3.5 {a bump that returns to its start reads its undershoot over its peak} -body {
    set output [bench_output tb_switch common_bump [fake common_bump {ZETA 0.3}]]
    set figures [bench_figures $output cm_overshoot_pct]
    puts "switch: bump of damping 0.3 reads [dict get $figures cm_overshoot_pct] %, closed form [format %.6g [overshoot_pct 0.3]] %"
    within [dict get $figures cm_overshoot_pct] [overshoot_pct 0.3] 0.05
} -result 1

test frontend-switch-3.6 {a common mode that settles in 5 us prints no cm_overshoot_pct} -body {
    set output [bench_output tb_switch common_slow [switch_fake 1 2 {CM_TAU 5e-6}]]
    set figures [bench_figures $output {iout_amp settle_s}]
    list [dict exists $figures cm_overshoot_pct] \
        [regexp -line {^common-mode step at mode \S+ V: the tail is over 0.2 % away so cm_overshoot_pct is not printed$} $output]
} -result {0 1}

test frontend-switch-3.7 {a common mode that the step does not move prints no cm_overshoot_pct} -body {
    set figures [bench_figures [bench_output tb_switch common_still [switch_fake 1 2 {CM_GAIN 0}]] {iout_amp settle_s}]
    dict exists $figures cm_overshoot_pct
} -result 0

# MISSING AND GARBLED INPUTS

test frontend-switch-4.1 {equal levels in both modes print neither settle_s nor glitch_pct} -body {
    set figures [bench_figures [bench_output tb_switch equal [switch_fake 1 1]] {iout_amp cm_overshoot_pct}]
    list [dict exists $figures settle_s] [dict exists $figures glitch_pct]
} -result {0 0}

test frontend-switch-4.2 {no output in amplifier mode prints iout_amp 0 and no settle_s} -body {
    set figures [bench_figures [bench_output tb_switch dead [switch_fake 0 1]] {iout_amp glitch_pct}]
    list [dict get $figures iout_amp] [dict exists $figures settle_s]
} -result {0 0}

test frontend-switch-4.3 {a control block cut after the levels leaves settle_s missing} -body {
    regsub -lineanchor {^\* MODE SWITCH IN EACH DIRECTION\n.*?^\.endc\n} [bench_deck tb_switch] ".endc\n" text
    set output [run_ngspice [file join $root build run frontend_switch_cut] cut [swap_frontend $text [switch_fake 1 2]]]
    bench_figures $output {iout_amp settle_s}
} -returnCodes error -match glob -result {the bench printed no settle_s: *}

test frontend-switch-4.4 {a fake that ngspice cannot read prints nothing} -body {
    set output [bench_output tb_switch unreadable [string map {.ends ""} [switch_fake 1 2]]]
    bench_figures $output iout_amp
} -returnCodes error -match glob -result {the bench printed no iout_amp: *}

# COMMON MODE ACROSS THE MODE SWITCH

proc bump_fake {rise fall {common 0.9}} {
    fake mode_bump [list COMMON $common OFFSET 0.02 RISE $rise FALL $fall]
}

# Lines "switch from mode 0 V: common mode 0.1 V from its .op value at most", keyed by the first mode
proc direction_commons {output} {
    set commons [dict create]
    foreach {-> mode value} [regexp -all -inline -line {^switch from mode (\S+) V: common mode (\S+) V from its .op value at most$} $output] {
        dict set commons $mode $value
    }
    return $commons
}

# Lines "switch from mode 0 V: ... so cm_excursion_v is not printed", the reason of each
proc common_reasons {output} {
    regexp -all -inline -line {^switch from mode \S+ V: .* so cm_excursion_v is not printed$} $output
}

# RCs of 50 and 100 ns on the same step differ by at most 1/2 - 1/4. The
# common mode moves by 20 mV with the mode, so a deviation taken from the
# old mode's .op would read 20 mV more
foreach {number rise fall} {6.1 0.8 0.4 6.2 0.4 0.8} {
    test frontend-switch-$number "a common-mode bump of $rise and $fall times 0.25 V prints the larger from the new mode's .op" -body {
        set output [bench_output tb_switch mode_bump_${rise}_$fall [bump_fake $rise $fall]]
        set figures [bench_figures $output cm_excursion_v]
        set commons [direction_commons $output]
        set larger [expr {0.25 * max($rise, $fall)}]
        puts "switch: common-mode bumps of [expr {0.25 * $rise}] V and [expr {0.25 * $fall}] V read\
            [dict get $commons 0] V and [dict get $commons 1.8] V, cm_excursion_v [dict get $figures cm_excursion_v] V,\
            closed form $larger V"
        list [within [dict get $figures cm_excursion_v] $larger 0.02] \
            [within [dict get $commons 0] [expr {0.25 * $rise}] 0.02] [within [dict get $commons 1.8] [expr {0.25 * $fall}] 0.02]
    } -result {1 1 1}
}

test frontend-switch-6.3 {a common mode that the switch does not move prints cm_excursion_v 0} -body {
    set output [bench_output tb_switch mode_common_still [switch_fake 1 2]]
    set figures [bench_figures $output cm_excursion_v]
    list [expr {abs([dict get $figures cm_excursion_v]) < 1e-9}] [dict keys [direction_commons $output]] [common_reasons $output]
} -result {1 {0 1.8} {}}

test frontend-switch-6.4 {outputs at 0 V in amplifier mode print no cm_excursion_v} -body {
    set output [bench_output tb_switch mode_common_zero [bump_fake 0.8 0.4 0]]
    list [dict exists [bench_figures $output iout_amp] cm_excursion_v] [common_reasons $output]
} -result {0 {{switch from mode 1.8 V: the .op common mode is 0 so cm_excursion_v is not printed}}}

test frontend-switch-6.5 {outputs that nothing drives print no cm_excursion_v} -body {
    set loose [string map {"outp positive" "loose_positive positive" "outn negative" "loose_negative negative"} [switch_fake 1 2]]
    set output [bench_output tb_switch mode_common_loose $loose]
    list [dict exists [bench_figures $output iout_amp] cm_excursion_v] [llength [common_reasons $output]]
} -result {0 2}

# Every transient stops at STALL with its timestep too small
foreach {number stall printed} {6.6 1 1 6.7 1.5e-6 0} {
    test frontend-switch-$number "transients that stop at $stall s [expr {$printed ? {print} : {print no}}] cm_excursion_v" -body {
        set output [bench_output tb_switch mode_stall_$stall [fake mode_stall [list STALL $stall]]]
        list [dict exists [bench_figures $output iout_amp] cm_excursion_v] [common_reasons $output]
    } -result [list $printed [expr {$printed ? {} : [list \
        {switch from mode 0 V: the transient ended early so cm_excursion_v is not printed} \
        {switch from mode 1.8 V: the transient ended early so cm_excursion_v is not printed}]}]]
}

test frontend-switch-6.8 {transients that stop early print no glitch_pct and say why} -body {
    set output [bench_output tb_switch mode_stall_glitch [fake mode_stall {STALL 1.5e-6}]]
    list [dict exists [bench_figures $output iout_amp] glitch_pct] \
        [llength [regexp -all -inline -line {^switch from mode \S+ V: the transient ended early so settle_s and glitch_pct are not printed$} $output]]
} -result {0 2}

test frontend-switch-6.9 {a common mode that the injected step leaves still but for rounding prints no cm_overshoot_pct} -body {
    set output [bench_output tb_switch mode_bump_still [bump_fake 0.2 0.1]]
    list [dict exists [bench_figures $output iout_amp] cm_overshoot_pct] \
        [llength [regexp -all -inline -line {^common-mode step at mode \S+ V: no deviation so cm_overshoot_pct is not printed$} $output]]
} -result {0 2}

# SERVO FROM THE RAILS

# Fake of tests/cases/frontend_servo.spice, its common mode still by default
proc servo_fake {share_amp share_byp setpoint {changes {}}} {
    set values [dict merge {TAU 100e-9 COMMON_LEVEL 0.9 COMMON_AMP 0 COMMON_BYP 0} $changes]
    fake servo [dict merge $values [list GAIN_AMP 10 GAIN_BYP 1 SHARE_AMP $share_amp SHARE_BYP $share_byp SETPOINT $setpoint]]
}

# Lines "servo from 0 V at mode 0 V: starts at 0 V", keyed by rail and mode
proc servo_starts {output} {
    set starts [dict create]
    foreach {-> rail mode value} [regexp -all -inline -line {^servo from (\S+) V at mode (\S+) V: starts at (\S+) V$} $output] {
        dict set starts "$rail $mode" $value
    }
    return $starts
}

# Lines "servo from 0 V at mode 0 V: settles 1% in 3.4e-07 s", keyed by rail
# and mode, or with the quantity "current" or "common mode" before "settles"
proc servo_settling {output {quantity {}}} {
    set pattern [string map [list QUANTITY [expr {$quantity eq {} ? {} : "$quantity "}]] \
        {^servo from (\S+) V at mode (\S+) V: QUANTITYsettles 1% in (\S+) s$}]
    set settling [dict create]
    foreach {-> rail mode value} [regexp -all -inline -line $pattern $output] {
        dict set settling "$rail $mode" $value
    }
    return $settling
}

# Time for SIZE exp(-t / tau) to fall within BAND, 0 if it starts within
proc decay_time {size band {tau 100e-9}} {
    expr {$size > $band ? $tau * log($size / $band) : 0}
}

# The current is off by SHARE (v(servo) - SETPOINT), which decays with tau,
# so each case settles in tau ln(100 SHARE |rail - SETPOINT|)
foreach {number share_amp share_byp setpoint worst} {5.1 0.5 1 0.6 {vdd in bypass} 5.2 1 0.5 1.2 {vss in amplifier mode}} {
    test frontend-switch-$number "the servo from the rails settles worst from $worst in tau ln 120" -body {
        set output [bench_output tb_servo servo_$setpoint [servo_fake $share_amp $share_byp $setpoint]]
        set figures [bench_figures $output servo_settle_s]
        puts "switch: servo from the rails reads [dict get $figures servo_settle_s] s, closed form\
            [format %.6g [expr {100e-9 * log(120)}]] s"
        set cases {}
        dict for {key value} [servo_settling $output] {
            lassign $key rail mode
            set share [expr {$mode == 0 ? $share_amp : $share_byp}]
            lappend cases [within $value [expr {100e-9 * log(100 * $share * abs($rail - $setpoint))}] 0.05]
        }
        list [within [dict get $figures servo_settle_s] [expr {100e-9 * log(120)}] 0.05] $cases [servo_starts $output]
    } -result {1 {1 1 1 1} {{0 0} 0 {0 1.8} 0 {1.8 0} 1.8 {1.8 1.8} 1.8}}
}

# With 1.2 of the current per volt the tail at 2.7 us lies 1.2 exp(-2.7 us / tau) off
foreach {number share printed} {5.3 0.0019 1 5.4 0.0021 0} {
    set tau [expr {2.7e-6 / log(1.2 / $share)}]
    test frontend-switch-$number "a servo whose tail lies [expr {$share * 100}]% off [expr {$printed ? {prints} : {prints no}}] servo_settle_s" -body {
        set output [bench_output tb_servo servo_tail_$share [servo_fake 0.5 1 0.6 [list TAU $tau]]]
        list [dict exists [bench_figures $output {}] servo_settle_s] \
            [regexp -line {^servo from 1.8 V at mode 1.8 V: the tail of the current is over 0.2 % away so servo_settle_s is not printed$} $output]
    } -result [list $printed [expr {!$printed}]]
}

test frontend-switch-5.5 {a fake without a node servo prints no servo_settle_s} -body {
    set output [bench_output tb_servo servo_missing [string map {servo hold} [servo_fake 0.5 1 0.6]]]
    bench_figures $output servo_settle_s
} -returnCodes error -match glob -result {the bench printed no servo_settle_s: *}

# The common mode is off by COMMON (v(servo) - SETPOINT) from 0.9 V, so it
# settles in tau ln(100 COMMON |rail - SETPOINT| / 0.9), and each case in the
# later of it and the current
foreach {number share_amp share_byp common_amp common_byp worst} {
    5.6 0.5 1 1.8 0.45 {the common mode}
    5.7 2 0.5 0.45 0.9 {the current}
} {
    test frontend-switch-$number "the servo settles worst in tau ln 240, $worst from vdd in amplifier mode" -body {
        set changes [list COMMON_AMP $common_amp COMMON_BYP $common_byp]
        set output [bench_output tb_servo servo_common_$number [servo_fake $share_amp $share_byp 0.6 $changes]]
        set figures [bench_figures $output servo_settle_s]
        puts "switch: servo with a moving common mode reads [dict get $figures servo_settle_s] s, closed form\
            [format %.6g [expr {100e-9 * log(240)}]] s"
        set current [servo_settling $output current]
        set common [servo_settling $output {common mode}]
        set cases {}
        dict for {key value} [servo_settling $output] {
            lassign $key rail mode
            set offset [expr {abs($rail - 0.6)}]
            set current_time [decay_time [expr {($mode == 0 ? $share_amp : $share_byp) * $offset}] 0.01]
            set common_time [decay_time [expr {($mode == 0 ? $common_amp : $common_byp) * $offset}] 0.009]
            lappend cases [list [within [dict get $current $key] $current_time 0.05] \
                [within [dict get $common $key] $common_time 0.05] [within $value [expr {max($current_time, $common_time)}] 0.05]]
        }
        list [within [dict get $figures servo_settle_s] [expr {100e-9 * log(240)}] 0.05] $cases
    } -result {1 {{1 1 1} {1 1 1} {1 1 1} {1 1 1}}}
}

# With 1.2 V of common mode per volt from vdd in bypass the tail at 2.7 us lies
# 1.2 exp(-2.7 us / tau) of 0.9 V off, and the current a tenth of that
foreach {number share printed} {5.8 0.0019 1 5.9 0.0021 0} {
    set tau [expr {2.7e-6 / log(1.2 / $share)}]
    test frontend-switch-$number "a common mode whose tail lies [expr {$share * 100}]% off [expr {$printed ? {prints} : {prints no}}] servo_settle_s" -body {
        set changes [list TAU $tau COMMON_AMP 0.45 COMMON_BYP 0.9]
        set output [bench_output tb_servo servo_common_tail_$share [servo_fake 0.05 0.1 0.6 $changes]]
        list [dict exists [bench_figures $output {}] servo_settle_s] \
            [regexp -line {^servo from 1.8 V at mode 1.8 V: the tail of the common mode is over 0.2 % away so servo_settle_s is not printed$} $output] \
            [regexp {the tail of the current is over} $output]
    } -result [list $printed [expr {!$printed}] 0]
}

test frontend-switch-5.10 {a common mode of 0 V at .op prints no servo_settle_s and says why in each case} -body {
    set output [bench_output tb_servo servo_common_zero [servo_fake 0.5 1 0.6 {COMMON_LEVEL 0}]]
    list [dict exists [bench_figures $output {}] servo_settle_s] [llength [regexp -all -inline -line \
        {^servo from \S+ V at mode \S+ V: the .op common mode is 0 so servo_settle_s is not printed$} $output]]
} -result {0 4}

cleanupTests

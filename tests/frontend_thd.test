source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools thd_full.tcl]

# Sweep, its input and its crossing figure
set sweeps {
    bipolar {one_way 0 coefficient bypass figure iin_pp_1pct}
    unipolar {one_way 1 coefficient bypass figure iin_pp_1pct_dc}
    amplifier {one_way 1 coefficient amplifier figure iin_pp_1pct_amp}
}

proc thd_deck {} {
    global root
    read_file [file join $root build netlist tb_thd.spice]
}

# Cubic fake with c in 1/A^2 per mode
proc cubic {bypass amplifier} {
    global root
    string map [list BYPASS $bypass AMPLIFIER $amplifier] [read_file [file join $root tests cases frontend_cubic.spice]]
}

# A run in the background, whose output ngspice_output reads
proc thd_start {name fake {text ""}} {
    global root
    if {$text eq ""} {
        set text [thd_deck]
    }
    start_ngspice [file join $root build run frontend_thd_$name] $name [swap_frontend $text $fake]
}

proc thd_output {name fake {text ""}} {
    ngspice_output [thd_start $name $fake $text]
}

# Every "name = value" the deck printed, none required
proc printed {output} {
    bench_figures $output {}
}

# Names printed for THD, amplitudes and crossings
proc printed_names {output} {
    lsort [lsearch -all -inline -regexp [dict keys [printed $output]] {^(thd|iin_pp)_}]
}

# Peak-to-peak list of a sweep from the deck's own line
proc sweep_list {text sweep} {
    if {[regexp -all -line "^set ${sweep}_list = \\(" $text] != 1 || ![regexp -line "^set ${sweep}_list = \\((.*)\\)$" $text -> words]} {
        error "the deck sets ${sweep}_list on no line or on several"
    }
    lrange $words 0 end
}

# THD in % of x - c x^3 with x = A sin, or x = A + A sin when one way
proc cubic_thd {one_way amplitude coefficient} {
    set cubic_term [expr {$coefficient * $amplitude ** 2}]
    if {$one_way} {
        expr {100 * $cubic_term * sqrt(37) / 4 / (1 - 15 * $cubic_term / 4)}
    } else {
        expr {100 * $cubic_term / 4 / (1 - 3 * $cubic_term / 4)}
    }
}

# Peak-to-peak input where cubic_thd reaches 1%
proc cubic_crossing {one_way coefficient} {
    set cubic_term [expr {$one_way ? 0.01 / (sqrt(37) / 4 + 0.0375) : 0.01 / (0.25 + 0.0075)}]
    expr {2 * sqrt($cubic_term / $coefficient)}
}

# Coefficient whose bipolar crossing lies at a peak-to-peak input
proc bipolar_coefficient {crossing} {
    expr {0.01 / (0.25 + 0.0075) / ($crossing / 2) ** 2}
}

# Coefficient per step of a list, as a parameter expression in the amplitude,
# for bipolar THD targets in %
proc stepped_coefficient {list targets} {
    set branches {}
    foreach pp $list target $targets next [lrange $list 1 end] {
        set fraction [expr {$target / 100.0}]
        set coefficient [expr {$fraction / (0.25 + 0.75 * $fraction) / ($pp / 2) ** 2}]
        if {$next eq ""} {
            lappend branches $coefficient
        } else {
            lappend branches "amplitude < [expr {($pp + $next) / 4}] ? $coefficient :"
        }
    }
    join $branches " "
}

# Misses of the printed step figures against the closed form
proc step_misses {output sweep coefficient} {
    global sweeps
    set figures [printed $output]
    set misses {}
    set step 0
    foreach pp [sweep_list [thd_deck] $sweep] {
        incr step
        set thd thd_${sweep}_pct_$step
        set input iin_pp_${sweep}_$step
        if {![dict exists $figures $thd] || ![dict exists $figures $input]} {
            lappend misses "no $thd or $input"
            continue
        }
        set expected [cubic_thd [dict get $sweeps $sweep one_way] [expr {$pp / 2.0}] $coefficient]
        if {![within [dict get $figures $thd] $expected 0.05]} {
            lappend misses "$thd = [dict get $figures $thd], closed form [format %.6g $expected]"
        }
        if {![near [dict get $figures $input] $pp]} {
            lappend misses "$input = [dict get $figures $input], listed $pp"
        }
    }
    return $misses
}

# Crossing figure of a sweep, interpolated as the bench does from printed THD
proc interpolated {output sweep} {
    set figures [printed $output]
    set previous_pp 0
    set previous_thd 0
    set step 0
    foreach pp [sweep_list [thd_deck] $sweep] {
        incr step
        set thd [dict get $figures thd_${sweep}_pct_$step]
        if {$thd >= 1} {
            return [expr {$previous_pp + ($pp - $previous_pp) * (1 - $previous_thd) / ($thd - $previous_thd)}]
        }
        set previous_pp $pp
        set previous_thd $thd
    }
    return $pp
}

# A deck with one list line's words replaced
proc with_list {text sweep words} {
    regsub -line "^set ${sweep}_list = \\(.*\\)$" $text "set ${sweep}_list = ( $words )" text
    return $text
}

# The deck with every list but those kept cut to its first two steps, for
# cases that read no more and run in a third of the time
proc short_lists {text {keep {}}} {
    foreach sweep {bipolar unipolar amplifier} {
        if {$sweep ni $keep} {
            set text [with_list $text $sweep [lrange [sweep_list $text $sweep] 0 1]]
        }
    }
    return $text
}

# LISTS OF THE CI DECK

proc row_minimum {figure} {
    global root
    set limits [read_file [file join $root signoff frontend.limits.toml]]
    if {![regexp "figure = \"thd.$figure\"\\s+min = (\\S+)" $limits -> minimum]} {
        error "no minimum for thd.$figure"
    }
    return $minimum
}

test frontend-thd-1.1 {each list holds plain numbers going up and brackets its row's limit} -body {
    set text [thd_deck]
    lmap {sweep settings} $sweeps {
        set list [sweep_list $text $sweep]
        set minimum [row_minimum [dict get $settings figure]]
        list [lsearch -all -not -regexp $list {^\d+(\.\d+)?e-\d+$}] [expr {[lsort -real $list] eq $list}] \
            [expr {[llength [lsort -unique -real $list]] == [llength $list]}] \
            [expr {[lindex $list 0] < $minimum && [lindex $list end] > $minimum}]
    }
} -result {{{} 1 1 1} {{} 1 1 1} {{} 1 1 1}}

# CUBIC FRONT END

# The three runs of whole lists start together and run beside the tests
set bypass 1e6
set amplifier 2.5e7
set cubic_run [thd_start cubic [cubic $bypass $amplifier]]
set swapped_run [thd_start swapped [cubic $amplifier $bypass]]
set linear_run [thd_start linear [cubic 0 0]]
set cubic_output [ngspice_output $cubic_run]

test frontend-thd-2.1 {the closed-form crossings of the cubic fake lie inside each list} -body {
    lmap {sweep settings} $sweeps {
        set list [sweep_list [thd_deck] $sweep]
        set crossing [cubic_crossing [dict get $settings one_way] [set [dict get $settings coefficient]]]
        expr {$crossing > [lindex $list 0] && $crossing < [lindex $list end]}
    }
} -result {1 1 1}

foreach {number sweep} {2.2 bipolar 2.3 unipolar 2.4 amplifier} {
    test frontend-thd-$number "the cubic fake reads its closed-form THD at every $sweep step" -body {
        step_misses $cubic_output $sweep [set [dict get $sweeps $sweep coefficient]]
    } -result {}
}

test frontend-thd-2.5 {each sweep's 1% crossing lies within 5% of the closed form and between its steps} -body {
    set figures [printed $cubic_output]
    lmap {sweep settings} $sweeps {
        set figure [dict get $figures [dict get $settings figure]]
        set crossing [cubic_crossing [dict get $settings one_way] [set [dict get $settings coefficient]]]
        puts "thd: $sweep crosses 1% at $figure A, closed form [format %.6g $crossing] A"
        list [within $figure $crossing 0.05] [within $figure [interpolated $cubic_output $sweep] 1e-4]
    }
} -result {{1 1} {1 1} {1 1}}

test frontend-thd-2.6 {swapped coefficients move each crossing off its closed form} -body {
    set output [ngspice_output $swapped_run]
    set figures [printed $output]
    lmap {sweep settings} $sweeps {
        set crossing [cubic_crossing [dict get $settings one_way] [set [dict get $settings coefficient]]]
        within [dict get $figures [dict get $settings figure]] $crossing 0.05
    }
} -result {0 0 0}

# LIMITS OF THE SWEEP

test frontend-thd-3.1 {a linear fake reads under 0.01% at every step and prints each list's largest step} -body {
    set output [ngspice_output $linear_run]
    set figures [printed $output]
    set largest [dict keys [dict filter $figures script {name value} {
        expr {[string match thd_*_pct_* $name] && $value >= 0.01}
    }]]
    list $largest [lmap {sweep settings} $sweeps {
        near [dict get $figures [dict get $settings figure]] [lindex [sweep_list [thd_deck] $sweep] end]
    }]
} -result {{} {1 1 1}}

test frontend-thd-3.2 {distortion at the first step prints the interpolation from zero, below the first step} -body {
    set output [thd_output first_step [cubic 2e7 5e8] [short_lists [thd_deck]]]
    set figures [printed $output]
    lmap {sweep settings} $sweeps {
        set first [lindex [sweep_list [thd_deck] $sweep] 0]
        set thd [cubic_thd [dict get $settings one_way] [expr {$first / 2.0}] [expr {[dict get $settings coefficient] eq "bypass" ? 2e7 : 5e8}]]
        set figure [dict get $figures [dict get $settings figure]]
        list [expr {$thd >= 1}] [within $figure [expr {$first / $thd}] 0.05] [expr {$figure < $first}]
    }
} -result {{1 1 1} {1 1 1} {1 1 1}}

# A crossing 1% below a step reaches 1% at that step, and 1% above it does not
foreach {number side factor} {3.3 below 0.99 3.4 above 1.01} {
    test frontend-thd-$number "a crossing just $side the fourth bipolar step interpolates on its own side" -body {
        set list [sweep_list [thd_deck] bipolar]
        set crossing [expr {[lindex $list 3] * $factor}]
        set output [thd_output crossing_$side [cubic [bipolar_coefficient $crossing] $amplifier] \
            [short_lists [thd_deck] bipolar]]
        set figure [dict get [printed $output] iin_pp_1pct]
        puts "thd: a crossing at [format %.6g $crossing] A reads $figure A"
        list [within $figure $crossing 0.05] [expr {$figure > [lindex $list 2]}] [expr {$figure < [lindex $list 3]}] \
            [expr {$figure < [lindex $list 4]}]
    } -result [expr {$side eq "below" ? {1 1 1 1} : {1 1 0 1}}]
}

# THD falls below 1% again after the first step that reaches it
foreach {number targets expected} {
    3.5 {0.5 1.5 0.5 2 2 2 2} {1 0.5 1}
    3.6 {0.5 0.8 1.2 0.6 3 3 3} {2 0.2 0.4}
} {
    test frontend-thd-$number "the first step to reach 1% sets the crossing, with THD $targets in %" -body {
        set list [sweep_list [thd_deck] bipolar]
        set output [thd_output stepped_$number [cubic [stepped_coefficient $list $targets] $amplifier] \
            [short_lists [thd_deck] bipolar]]
        lassign $expected below rise span
        set low [lindex $list $below-1]
        set crossing [expr {$low + ([lindex $list $below] - $low) * $rise / $span}]
        set figures [printed $output]
        list [lmap step {1 2 3 4} {within [dict get $figures thd_bipolar_pct_$step] [lindex $targets $step-1] 0.01}] \
            [within [dict get $figures iin_pp_1pct] $crossing 1e-3]
    } -result {{1 1 1 1} 1}
}

# MISSING AND GARBLED INPUT

test frontend-thd-4.1 {a front end whose output carries no signal prints no figure} -body {
    printed_names [thd_output dead [read_file [file join $root tests cases frontend_cubic_dead.spice]] [short_lists [thd_deck]]]
} -result {}

test frontend-thd-4.2 {a list word that is no number voids its sweep's crossing and no other} -body {
    set list [sweep_list [thd_deck] unipolar]
    set text [with_list [short_lists [thd_deck] unipolar] unipolar [linsert $list 2 none]]
    set names [printed_names [thd_output no_number [cubic $bypass $amplifier] $text]]
    lmap name {iin_pp_1pct iin_pp_1pct_dc iin_pp_1pct_amp} {expr {$name in $names}}
} -result {1 0 1}

test frontend-thd-4.3 {a list that goes down voids its sweep's crossing} -body {
    set list [sweep_list [thd_deck] amplifier]
    set text [with_list [short_lists [thd_deck] amplifier] amplifier [lreplace $list 1 2 [lindex $list 2] [lindex $list 1]]]
    set names [printed_names [thd_output downward [cubic $bypass $amplifier] $text]]
    lmap name {iin_pp_1pct iin_pp_1pct_dc iin_pp_1pct_amp} {expr {$name in $names}}
} -result {1 1 0}

test frontend-thd-4.4 {a transient cut a period short prints no figure} -body {
    set base [short_lists [thd_deck]]
    set text [string map {{tran $&grid $&stop $&settling $&grid} {tran $&grid 3e-7 $&settling $&grid}} $base]
    list [expr {$text ne $base}] [printed_names [thd_output short [cubic $bypass $amplifier] $text]]
} -result {1 {}}

test frontend-thd-4.5 {without the mode set again after each reset, bypass prints nothing} -body {
    set base [short_lists [thd_deck]]
    set text [string map {"alter vmode dc=$&mode_level\n" ""} $base]
    set names [printed_names [thd_output no_mode [cubic $bypass $amplifier] $text]]
    list [expr {$text ne $base}] [lsearch -all -inline -regexp $names {bipolar|unipolar|^iin_pp_1pct(_dc)?$}] \
        [expr {"iin_pp_1pct_amp" in $names}]
} -result {1 {} 1}

test frontend-thd-4.6 {a deck without the amplitude parameter prints no figure} -body {
    set base [short_lists [thd_deck]]
    set text [string map {" amplitude=0\n" "\n"} $base]
    list [expr {$text ne $base}] [printed_names [thd_output no_parameter [cubic $bypass $amplifier] $text]]
} -result {1 {}}

test frontend-thd-4.7 {a deck whose sweep prints no crossing fails the figure's reading} -body {
    set text [with_list [short_lists [thd_deck]] bipolar none]
    bench_figures [thd_output empty_list [cubic $bypass $amplifier] $text] {iin_pp_1pct}
} -returnCodes error -match glob -result {the bench printed no iin_pp_1pct:*}

# FULL DECK

test frontend-thd-5.1 {the full deck differs from the CI deck only in its three list lines} -body {
    set ci [split [thd_deck] \n]
    set full [split [logrex::thd_full [thd_deck]] \n]
    set differing {}
    foreach line $ci other $full {
        if {$line ne $other} {
            lappend differing [lindex [regexp -inline {^set (\w+_list) = } $other] 1]
        }
    }
    list [expr {[llength $ci] == [llength $full]}] $differing
} -result {1 {bipolar_list unipolar_list amplifier_list}}

test frontend-thd-5.2 {the full lists run from 20 uA to 2 mA in bypass and 2 uA to 200 uA in amplifier mode, going up} -body {
    set text [logrex::thd_full [thd_deck]]
    lmap sweep {bipolar unipolar amplifier} {
        set list [sweep_list $text $sweep]
        list [lindex $list 0] [lindex $list end] [lsearch -all -not -regexp $list {^\d+(\.\d+)?e-\d+$}] \
            [expr {[lsort -unique -real $list] eq $list}]
    }
} -result {{20e-6 2000e-6 {} 1} {20e-6 2000e-6 {} 1} {2e-6 200e-6 {} 1}}

test frontend-thd-5.3 {a deck without a list line, or with one twice, fails the full deck} -body {
    set text [thd_deck]
    regexp -line {^set unipolar_list = .*$} $text line
    list [catch {logrex::thd_full [string map [list $line\n ""] $text]} message] $message \
        [catch {logrex::thd_full [string map [list $line\n $line\n$line\n] $text]} message] $message
} -result {1 {logrex: thd_full: the deck sets unipolar_list on 0 lines, not one} 1 {logrex: thd_full: the deck sets unipolar_list on 2 lines, not one}}

cleanupTests

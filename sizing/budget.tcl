# BUDGET

# Largest total of the modes and whether it holds the limit
proc logrex::sizing::budget_check {totals limit} {
    if {[dict size $totals] == 0} {
        error "logrex: sizing: no mode to check"
    }
    set worst ""
    dict for {mode total} $totals {
        if {![string is double -strict $total]} {
            error "logrex: sizing: mode $mode has total '$total'"
        }
        if {$worst eq "" || $total > [dict get $totals $worst]} {
            set worst $mode
        }
    }
    dict create mode $worst total [dict get $totals $worst] pass [expr {[dict get $totals $worst] <= $limit}]
}

# Supply current of each branch in each mode from the operating point
proc logrex::sizing::branches {b} {
    set a [dict get $b amplifier]
    set y [dict get $b bypass]
    set shared [dict create cm_loop [expr {2 * [dict get $b itail]}] cg_bias [dict get $b icg] \
        pbias [dict get $b ileg] vref [dict get $b ivref]]
    set amplifier [dict merge [dict create x_sources [expr {2 * [dict get $a ixsource]}] \
        output_sources [expr {2 * ([dict get $a ifixed] + [dict get $a iocm])}] \
        gain [expr {2 * [dict get $a iload]}] \
        trimmed_bias [expr {[dict get $a trim diode] + [dict get $a obias diode]}] \
        servo [expr {[dict get $b ips] + [dict get $a isref]}]] $shared]
    set bypass [dict merge [dict create x_sources 0 \
        output_sources [expr {2 * ([dict get $y ifixed] + [dict get $y isboost] + [dict get $y iocm])}] \
        gain 0 trimmed_bias [expr {[dict get $y xbias diode] + [dict get $y trim diode]}] \
        servo [expr {[dict get $b ips] + [dict get $y isref]}]] $shared]
    set totals [dict create]
    foreach mode {amplifier bypass} {
        set sum 0.0
        dict for {branch current} [set $mode] {
            set sum [expr {$sum + $current}]
        }
        dict set totals $mode $sum
    }
    dict create branches [dict create amplifier $amplifier bypass $bypass] totals $totals
}

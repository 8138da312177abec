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
    set shared [dict create cm_loop [expr {2 * [dict get $b itail]}] cg_bias [dict get $b icg] \
        pbias [dict get $b ileg] vref [dict get $b ivref] \
        copy_and_bleeds [expr {[dict get $b icopy] + [dict get $b ibleed] + [dict get $b ioff]}]]
    set result [dict create]
    set totals [dict create]
    foreach mode {amplifier bypass} {
        set m [dict get $b $mode]
        set branches [dict merge [dict create x_sources [expr {2 * [dict get $m ix]}] \
            output_sources [expr {2 * ([dict get $m ifixed] + [dict get $m iocm])}] \
            gain [expr {2 * [dict get $m iload]}] \
            trimmed_bias [expr {[dict get $m trim diode] + [dict get $m obias diode]}] \
            servo [expr {[dict get $b ips] + [dict get $m isref]}]] $shared]
        set sum 0.0
        dict for {branch current} $branches {
            set sum [expr {$sum + $current}]
        }
        dict set result $mode $branches
        dict set totals $mode $sum
    }
    dict create branches $result totals $totals
}

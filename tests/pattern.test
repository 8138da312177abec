source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root layout pattern.tcl]

# MIRROR
test mirror_middle "one reference unit sits in the middle" -body {
    logrex::pattern::mirror 1 4
} -result BBABB
test mirror_two "two reference units sit symmetrically" -body {
    logrex::pattern::mirror 2 10
} -result BBBABBBBABBB
test mirror_even_total "an odd count among an even total is off the middle by half a unit" -body {
    logrex::pattern::mirror 1 3
} -result BABB
test spread_symmetric "every spread of up to 8 among up to 24 is symmetric where it can be" -body {
    set broken {}
    for {set total 2} {$total <= 24} {incr total} {
        for {set count 1} {$count <= 8 && $count < $total} {incr count} {
            set slots [logrex::pattern::spread $count $total]
            if {[llength [lsort -unique $slots]] != $count} {
                lappend broken "$count of $total: $slots"
                continue
            }
            if {$count % 2 && $total % 2 == 0} {
                continue
            }
            foreach slot $slots {
                if {[expr {$total - 1 - $slot}] ni $slots} {
                    lappend broken "$count of $total: $slots"
                    break
                }
            }
        }
    }
    set broken
} -result {}

# PAIRS
test pair_abab "interdigitated units alternate" -body {
    logrex::pattern::pair ABAB 3 1
} -result ABABAB
test pair_aabb "two units at a time" -body {
    logrex::pattern::pair AABB 4 1
} -result AABBAABB
test pair_abba "one-row common centroid is a palindrome" -body {
    logrex::pattern::pair ABBA 4 2
} -result {ABBAABBA ABBAABBA}
test pair_two_rows "the second row is the first's complement" -body {
    logrex::pattern::pair ABBA/BAAB 3 2
} -result {ABBAAB BAABBA}
test pair_abba_odd "ABBA with an odd unit count fails" -body {
    logrex::pattern::pair ABBA 3 1
} -returnCodes error -result {pattern ABBA needs an even number of units, got 3}
test pair_two_rows_odd "ABBA/BAAB on an odd row count fails" -body {
    logrex::pattern::pair ABBA/BAAB 2 3
} -returnCodes error -result {pattern ABBA/BAAB needs an even number of rows, got 3}
test pair_unknown "an unknown pattern fails" -body {
    logrex::pattern::pair ABCD 2 1
} -returnCodes error -result {pattern 'ABCD' is not one of ABAB, AABB, ABBA, ABBA/BAAB}

# CENTROIDS
test centroid_common "both common-centroid patterns put A and B on one centroid" -body {
    list [logrex::pattern::centroids [logrex::pattern::pair ABBA 4 1]] \
        [logrex::pattern::centroids [logrex::pattern::pair ABBA/BAAB 4 2]]
} -result {{{3.5 0.0} {3.5 0.0}} {{3.5 0.5} {3.5 0.5}}}
test centroid_interdigitated "ABAB leaves A one unit left of B" -body {
    logrex::pattern::centroids [logrex::pattern::pair ABAB 2 1]
} -result {{1.0 0.0} {2.0 0.0}}
test centroid_order "the centroids come in the order A, B whatever the row starts with" -body {
    logrex::pattern::centroids {BA}
} -result {{1.0 0.0} {0.0 0.0}}

cleanupTests

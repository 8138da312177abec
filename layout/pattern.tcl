namespace eval logrex::pattern {}

# UNIT PATTERNS
# A unit is two fingers of one device sharing a drain column. A row is a
# string of units, A or B, read from the left; a block is a list of rows.

# Slots of `count` units among `total`, placed symmetrically about the middle
proc logrex::pattern::spread {count total} {
    set slots {}
    for {set i 0} {$i < $count / 2} {incr i} {
        set slot [expr {((2 * $i + 1) * $total) / (2 * $count)}]
        lappend slots $slot [expr {$total - 1 - $slot}]
    }
    if {$count % 2} {
        lappend slots [expr {($total - 1) / 2}]
    }
    return [lsort -integer $slots]
}

# Reference units A spread among output units B
proc logrex::pattern::mirror {reference output} {
    set total [expr {$reference + $output}]
    set row [string repeat B $total]
    foreach slot [spread $reference $total] {
        set row [string replace $row $slot $slot A]
    }
    return $row
}

proc logrex::pattern::complement {row} {
    return [string map {A B B A} $row]
}

# Rows of a pair with `units` units of each device in every row
proc logrex::pattern::pair {pattern units rows} {
    switch -- $pattern {
        ABAB {set row [string repeat AB $units]}
        AABB - ABBA {
            if {$units % 2} {
                error "pattern $pattern needs an even number of units, got $units"
            }
            set row [string repeat $pattern [expr {$units / 2}]]
        }
        ABBA/BAAB {
            if {$rows % 2} {
                error "pattern ABBA/BAAB needs an even number of rows, got $rows"
            }
            set row [string range [string repeat ABBA $units] 0 [expr {2 * $units - 1}]]
        }
        default {
            error "pattern '$pattern' is not one of ABAB, AABB, ABBA, ABBA/BAAB"
        }
    }
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        if {$pattern eq "ABBA/BAAB" && $r % 2} {
            lappend result [complement $row]
        } else {
            lappend result $row
        }
    }
    return $result
}

# Centroid of device A and of device B, in unit pitches and rows
proc logrex::pattern::centroids {rows} {
    set result {}
    foreach device {A B} {
        set sum_x 0.0
        set sum_y 0.0
        set count 0
        set y 0
        foreach row $rows {
            for {set x 0} {$x < [string length $row]} {incr x} {
                if {[string index $row $x] eq $device} {
                    set sum_x [expr {$sum_x + $x}]
                    set sum_y [expr {$sum_y + $y}]
                    incr count
                }
            }
            incr y
        }
        lappend result [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    }
    return $result
}

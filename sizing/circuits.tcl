# SMALL CIRCUITS

# Pole of one half of a pair whose inputs float C_s across them
proc logrex::sizing::input_pole {gm cs cnode} {
    expr {$gm / (2 * acos(-1) * (2 * $cs + $cnode))}
}

# Node voltages of a linear network at one frequency
proc logrex::sizing::solve_ac {nodes elements frequency source} {
    set size [llength $nodes]
    set omega [expr {2 * acos(-1) * $frequency}]
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set re($row,$column) 0.0
            set im($row,$column) 0.0
        }
        set index([lindex $nodes $row]) $row
    }
    set index(0) -1
    foreach element $elements {
        lassign $element kind a b c d value
        if {$kind eq "gm"} {
            # current value * (v(c) - v(d)) from a to b through the source
            foreach {row sign} [list $index($a) 1 $index($b) -1] {
                if {$row < 0} continue
                foreach {column weight} [list $index($c) 1 $index($d) -1] {
                    if {$column < 0} continue
                    set re($row,$column) [expr {$re($row,$column) + $sign * $weight * $value}]
                }
            }
            continue
        }
        set value $c
        set real [expr {$kind eq "g" ? $value : 0.0}]
        set imaginary [expr {$kind eq "c" ? $omega * $value : 0.0}]
        foreach {row column sign} [list $index($a) $index($a) 1 $index($b) $index($b) 1 \
                $index($a) $index($b) -1 $index($b) $index($a) -1] {
            if {$row < 0 || $column < 0} continue
            set re($row,$column) [expr {$re($row,$column) + $sign * $real}]
            set im($row,$column) [expr {$im($row,$column) + $sign * $imaginary}]
        }
    }
    set re($index($source),$size) 1.0

    # Gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {hypot($re($row,$pivot), $im($row,$pivot)) > hypot($re($best,$pivot), $im($best,$pivot))} {
                set best $row
            }
        }
        if {hypot($re($best,$pivot), $im($best,$pivot)) == 0} {
            error "logrex: sizing: the network is singular at node [lindex $nodes $pivot]"
        }
        for {set column 0} {$column <= $size} {incr column} {
            lassign [list $re($pivot,$column) $im($pivot,$column)] r i
            set re($pivot,$column) $re($best,$column)
            set im($pivot,$column) $im($best,$column)
            set re($best,$column) $r
            set im($best,$column) $i
        }
        set a $re($pivot,$pivot)
        set b $im($pivot,$pivot)
        set magnitude [expr {$a * $a + $b * $b}]
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set c $re($row,$pivot)
            set d $im($row,$pivot)
            set fr [expr {($c * $a + $d * $b) / $magnitude}]
            set fi [expr {($d * $a - $c * $b) / $magnitude}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set re($row,$column) [expr {$re($row,$column) - ($fr * $re($pivot,$column) - $fi * $im($pivot,$column))}]
                set im($row,$column) [expr {$im($row,$column) - ($fr * $im($pivot,$column) + $fi * $re($pivot,$column))}]
            }
        }
    }
    set result [dict create]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sr $re($row,$size)
        set si $im($row,$size)
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sr [expr {$sr - ($re($row,$column) * $xr($column) - $im($row,$column) * $xi($column))}]
            set si [expr {$si - ($re($row,$column) * $xi($column) + $im($row,$column) * $xr($column))}]
        }
        set a $re($row,$row)
        set b $im($row,$row)
        set magnitude [expr {$a * $a + $b * $b}]
        set xr($row) [expr {($sr * $a + $si * $b) / $magnitude}]
        set xi($row) [expr {($si * $a - $sr * $b) / $magnitude}]
        dict set result [lindex $nodes $row] [list $xr($row) $xi($row)]
    }
    return $result
}

# Gain magnitude of a network from a unit current into source, read as
# the voltage of node out times scale
proc logrex::sizing::gain {nodes elements frequency source out scale} {
    lassign [dict get [solve_ac $nodes $elements $frequency $source] $out] real imaginary
    expr {$scale * hypot($real, $imaginary)}
}

# -3 dB frequency against the 100 kHz gain and the peaking in dB, from a
# logarithmic scan with bisection at the crossing
proc logrex::sizing::response {nodes elements source out scale} {
    set reference [gain $nodes $elements 1e5 $source $out $scale]
    set peak $reference
    set previous 1e5
    set crossing ""
    for {set step 1} {$step <= 200} {incr step} {
        set frequency [expr {1e5 * pow(10, $step * 0.025)}]
        set value [gain $nodes $elements $frequency $source $out $scale]
        if {$value > $peak} {
            set peak $value
        }
        if {$value < $reference / sqrt(2)} {
            set low $previous
            set high $frequency
            for {set iteration 0} {$iteration < 40} {incr iteration} {
                set middle [expr {sqrt($low * $high)}]
                if {[gain $nodes $elements $middle $source $out $scale] < $reference / sqrt(2)} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set crossing [expr {sqrt($low * $high)}]
            break
        }
        set previous $frequency
    }
    if {$crossing eq ""} {
        error "logrex: sizing: the response stays within 3 dB up to 10 GHz"
    }
    dict create gain $reference bandwidth $crossing peaking [expr {20 * log10($peak / $reference)}]
}

# Source follower gain of the output device into R2
proc logrex::sizing::follower {point r2} {
    set gm [dict get $point gm]
    set gmb [dict get $point gmb]
    expr {$gm * $r2 / (1 + ($gm + $gmb) * $r2)}
}

# Input node of one half, the common-gate device between in and its drain
# with its gate grounded, the sink and the input capacitance
proc logrex::sizing::input_elements {drain point sink capacitance} {
    list [list c in 0 $capacitance] \
        [list gm $drain in 0 in [dict get $point gm]] \
        [list gm $drain in 0 in [dict get $point gmb]] \
        [list g $drain in [dict get $point gds]] \
        [list g in 0 $sink]
}

# NOISE

# Integral from low to high of (1 kHz / f)^exponent * f^power
proc logrex::sizing::power_integral {exponent power low high} {
    set order [expr {$power - $exponent + 1}]
    set scale [expr {pow(1e3, $exponent)}]
    if {abs($order) < 1e-9} {
        return [expr {$scale * log($high / $low)}]
    }
    expr {$scale * (pow($high, $order) - pow($low, $order)) / $order}
}

# The seed's expression (4) in MOS form for the balanced front end: the
# common-gate pair's voltage noise on the half-circuit capacitance, the
# white and flicker current noise of every source on the input and x nodes,
# the feedback resistors and the output sources through the gain. Each
# device is {gm gamma flicker_1k exponent area ?share?}, flicker_1k being
# the gate-referred density at 1 kHz times the area in um2 and share the
# part of its noise current that reaches the node, 1 unless given.
proc logrex::sizing::noise {terms} {
    variable boltzmann
    set kelvin [expr {[dict get $terms temperature] + 273.15}]
    set four_kt [expr {4 * $boltzmann * $kelvin}]
    set low [dict get $terms low]
    set high [dict get $terms high]
    set omega_c [expr {2 * acos(-1) * [dict get $terms capacitance]}]
    set parts [dict create]

    # Common-gate voltage noise on the input capacitance
    lassign [dict get $terms common_gate] gm gamma flicker exponent area
    set thermal [expr {$four_kt * $gamma / $gm * $omega_c * $omega_c * (pow($high, 3) - pow($low, 3)) / 3}]
    set slow [expr {$flicker / $area * $omega_c * $omega_c * [power_integral $exponent 2 $low $high]}]
    dict set parts common_gate [expr {$thermal + $slow}]

    # Current sources on the input and x nodes
    set sum 0.0
    foreach device [dict get $terms sources] {
        lassign $device gm gamma flicker exponent area share
        set share [expr {$share eq "" ? 1.0 : $share}]
        set sum [expr {$sum + $share * $share * ($four_kt * $gamma * $gm * ($high - $low)
            + $gm * $gm * $flicker / $area * [power_integral $exponent 0 $low $high])}]
    }
    dict set parts sources $sum

    # Feedback resistors
    set sum 0.0
    foreach resistance [dict get $terms resistors] {
        set sum [expr {$sum + $four_kt / $resistance * ($high - $low)}]
    }
    dict set parts resistors $sum

    # Output sources through the current gain
    set sum 0.0
    set gain [dict get $terms gain]
    foreach device [dict get $terms output] {
        lassign $device gm gamma flicker exponent area
        set sum [expr {$sum + ($four_kt * $gamma * $gm * ($high - $low)
            + $gm * $gm * $flicker / $area * [power_integral $exponent 0 $low $high]) / ($gain * $gain)}]
    }
    dict set parts output $sum

    # Balanced: the two halves' densities add and the input is half their difference
    set total 0.0
    set result [dict create]
    dict for {name value} $parts {
        set total [expr {$total + $value}]
        dict set result $name [expr {sqrt($value / 2)}]
    }
    dict set result total [expr {sqrt($total / 2)}]
    return $result
}

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval logrex::sizing {
    variable columns {vgs id_w gm_id ft gds_id cgg_w gmb_id}
    variable lengths {0.15 0.3 0.5 1}
    variable boltzmann 1.380649e-23

    # Table of each CI corner, as gmid.spice sweeps them
    variable processes {tt tt ss_hot ss ff_cold ff}

    # Junction capacitance a finger's width adds to a node, from the kit's cj
    # and cjswg over a 0.29 um diffusion shared by two fingers, at zero bias
    variable junction {n 0.43e-15 p 0.35e-15}

    # Gate overlap a finger's width adds between gate and drain
    variable overlap 0.3e-15

    # res_high_po subcircuit of the kit: body l + 0.247 um, w - 0.001 um,
    # one head of 345.8312 ohm over weff + 0.1558 um, body tc about 30 C
    variable high_po {dl 0.247 dw -0.001 head 345.8312 head_dw 0.1558 tnom 30}

    # res_xhigh_po subcircuit: body l - 0.0592 um, w - 0.056 um, two heads
    # of 188.2 ohm um over weff + 1.41 um, tc about 25 C
    variable xhigh_po {dl -0.0592 dw -0.056 head 188.2 head_dw 1.41 tnom 25 head_tc1 -4.3e-4 head_tc2 -1.3e-5}

    # Finger width of the transistor tables
    variable table_width 4
}

# TABLES

# The whole text of a file, or an error naming what it should hold
proc logrex::sizing::read_text {path what} {
    if {![file readable $path]} {
        error "logrex: sizing: no $what $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc logrex::sizing::read_table {path {wanted {}} {minimum 2}} {
    variable columns
    if {$wanted eq ""} {
        set wanted $columns
    }
    set lines [split [string trim [read_text $path table]] \n]
    set header [lindex $lines 0]
    foreach name $wanted {
        if {[lsearch -exact $header $name] < 0} {
            error "logrex: sizing: $path has no column $name"
        }
    }
    set table [dict create path $path]
    foreach name $header {
        dict set table $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            error "logrex: sizing: $path line $number has [llength $line] fields, not [llength $header]"
        }
        foreach name $header value $line {
            if {![string is double -strict $value]} {
                error "logrex: sizing: $path line $number holds '$value', not a number"
            }
            dict lappend table $name $value
        }
    }
    if {$number - 1 < $minimum} {
        error "logrex: sizing: $path holds fewer than $minimum rows"
    }
    return $table
}

# Linear between the two neighbours of x, xs rising or falling
proc logrex::sizing::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "logrex: sizing: interpolation needs two or more points and as many values"
    }
    set sense [expr {[lindex $xs 1] > [lindex $xs 0] ? 1 : -1}]
    for {set index 1} {$index < $count} {incr index} {
        set previous [lindex $xs [expr {$index - 1}]]
        set next [lindex $xs $index]
        if {($next - $previous) * $sense <= 0} {
            error "logrex: sizing: interpolation points are not monotonic at $next"
        }
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {($x - $first) * $sense < 0 || ($last - $x) * $sense < 0} {
        error "logrex: sizing: $x lies outside $first to $last"
    }
    for {set index 1} {$index < $count} {incr index} {
        set high [lindex $xs $index]
        if {($high - $x) * $sense >= 0} {
            set low [lindex $xs [expr {$index - 1}]]
            set y0 [lindex $ys [expr {$index - 1}]]
            set y1 [lindex $ys $index]
            return [expr {$y0 + ($y1 - $y0) * double($x - $low) / ($high - $low)}]
        }
    }
}

# Rows above the last rise of gm/Id, where it falls steadily with V_GS
proc logrex::sizing::strong_side {table} {
    set gm_id [dict get $table gm_id]
    set start 0
    for {set index 1} {$index < [llength $gm_id]} {incr index} {
        if {[lindex $gm_id $index] >= [lindex $gm_id [expr {$index - 1}]]} {
            set start $index
        }
    }
    set result [dict create path [dict get $table path]]
    dict for {name values} $table {
        if {$name ne "path"} {
            dict set result $name [lrange $values $start end]
        }
    }
    return $result
}

# Current density at a gm/Id on the strong side
proc logrex::sizing::density_at {table gm_id} {
    set side [strong_side $table]
    interpolate [dict get $side gm_id] [dict get $side id_w] $gm_id
}

# Operating point of a device of width um carrying current A
proc logrex::sizing::point {table current width} {
    set density [expr {$current / $width}]
    set ids [dict get $table id_w]
    set result [dict create id $current w $width id_w $density]
    foreach name {vgs gm_id ft gds_id cgg_w gmb_id} {
        dict set result $name [interpolate $ids [dict get $table $name] $density]
    }
    dict set result gm [expr {[dict get $result gm_id] * $current}]
    dict set result gmb [expr {[dict get $result gmb_id] * $current}]
    dict set result gds [expr {[dict get $result gds_id] * $current}]
    dict set result cgg [expr {[dict get $result cgg_w] * $width}]
    return $result
}

proc logrex::sizing::table_name {type corner length} {
    variable processes
    return ${type}_[dict get $processes $corner]_$length
}

# Every table of gmid.spice in a folder
proc logrex::sizing::read_tables {folder} {
    variable processes
    variable lengths
    set tables [dict create]
    foreach type {nfet pfet} {
        foreach corner [dict keys $processes] {
            foreach length $lengths {
                set name [table_name $type $corner $length]
                dict set tables $name [read_table [file join $folder $name.txt]]
                dict set tables noise_$name [read_table [file join $folder noise_$name.txt] {frequency thermal flicker}]
                dict set tables bias_$name [read_table [file join $folder bias_$name.txt] {id gm} 1]
            }
        }
    }
    return $tables
}

# Thermal excess factor and flicker of a type at a length, from the noise run
proc logrex::sizing::noise_model {tables type corner length temperature} {
    variable boltzmann
    variable table_width
    set name [table_name $type $corner $length]
    set noise [dict get $tables noise_$name]
    set bias [dict get $tables bias_$name]
    set gm [lindex [dict get $bias gm] 0]
    set frequencies [dict get $noise frequency]
    set flicker [dict get $noise flicker]
    set kelvin [expr {$temperature + 273.15}]
    set gamma [expr {[lindex [dict get $noise thermal] end] / (4 * $boltzmann * $kelvin * $gm)}]
    # Gate-referred flicker at 1 kHz times the area of the table's device
    set first [lindex $flicker 0]
    set exponent [expr {log10($first / [lindex $flicker 1]) / log10([lindex $frequencies 1] / [lindex $frequencies 0])}]
    set area [expr {$table_width * $length}]
    dict create gamma $gamma flicker_1k [expr {$first / ($gm * $gm) * $area}] exponent $exponent
}

# LIMITS AND KIT

# The corners and rows of a limits file, as lists of dicts
proc logrex::sizing::read_limits {path} {
    set text [read_text $path "limits file"]
    set corners {}
    set specs {}
    set block ""
    set entry {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name]} {
            if {$block eq "corner"} {lappend corners $entry}
            if {$block eq "spec"} {lappend specs $entry}
            set block $name
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "logrex: sizing: $path has an unparsed line: $line"
        }
        if {$key eq "params"} {
            foreach {-> name number} [regexp -all -inline {(\w+)\s*=\s*([-+0-9.eE]+)} $value] {
                dict set entry $name $number
            }
            continue
        }
        dict set entry $key [string trim $value {"}]
    }
    if {$block eq "corner"} {lappend corners $entry}
    if {$block eq "spec"} {lappend specs $entry}
    return [dict create corners $corners specs $specs]
}

proc logrex::sizing::spec {limits name bound} {
    foreach entry [dict get $limits specs] {
        if {[dict get $entry name] eq $name} {
            if {![dict exists $entry $bound]} {
                error "logrex: sizing: row $name has no $bound"
            }
            return [dict get $entry $bound]
        }
    }
    error "logrex: sizing: the limits hold no row $name"
}

# A .param of the kit at corner_factor 1
proc logrex::sizing::kit_param {path name} {
    set text [read_text $path "kit file"]
    if {![regexp "\\.param\\s+$name\\s*=\\s*\\{(\[^\}\]+)\\}" $text -> expression]} {
        if {![regexp "(?:\\.param|\\+)\\s+$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> expression]} {
            error "logrex: sizing: $path holds no parameter $name"
        }
    }
    expr [string map [list corner_factor 1] $expression]
}

# Sheet resistances, head factor and MiM density of each corner
proc logrex::sizing::kit_values {kit corner} {
    set continuous [file join $kit libs.tech combined continuous]
    set res [dict get {nominal nom high high low low} [dict get $corner res]]
    set cap [dict get {nominal nom high high low low} [dict get $corner cap]]
    set file [file join $continuous parameters_res_$res.spice]
    set values [dict create]
    dict set values high_po_rs [kit_param $file sw_sky130_fd_pr__res_high_po_rs]
    dict set values xhigh_po_rs [kit_param $file sw_sky130_fd_pr__res_xhigh_po_rs]
    dict set values head [kit_param $file sw_poly_head_res]
    set models [file join $continuous models_resistors.spice]
    dict set values high_po_tc1 [kit_param $models tc1sky130_fd_pr__res_generic_pobody]
    dict set values high_po_tc2 [kit_param $models tc2sky130_fd_pr__res_generic_pobody]
    set text [read_text $models "kit file"]
    if {![regexp {model resbody r tc1 = \{([^\}]+)\} tc2 = ([-0-9.e]+)} $text -> tc1 tc2]} {
        error "logrex: sizing: $models holds no xhigh_po body model"
    }
    dict set values xhigh_po_tc1 [expr [string map [list sw_sky130_fd_pr__res_xhigh_po_rs [dict get $values xhigh_po_rs]] $tc1]]
    dict set values xhigh_po_tc2 $tc2
    set file [file join $continuous parameters_cap_$cap.spice]
    dict set values mim_ca [kit_param $file sw_cap_mim_ca]
    dict set values mim_dw [kit_param $file sw_cap_mim_dw]
    return $values
}

# One segment of high_po or xhigh_po, w and l in um, at a temperature
proc logrex::sizing::segment {values model w l temperature} {
    variable high_po
    variable xhigh_po
    set shape [set $model]
    set weff [expr {$w + [dict get $shape dw]}]
    set leff [expr {$l + [dict get $shape dl]}]
    set delta [expr {$temperature - [dict get $shape tnom]}]
    set tc1 [dict get $values ${model}_tc1]
    set tc2 [dict get $values ${model}_tc2]
    set body [expr {[dict get $values ${model}_rs] * $leff / $weff * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
    set head [expr {[dict get $shape head] * [dict get $values head] / ($weff + [dict get $shape head_dw])}]
    if {$model eq "xhigh_po"} {
        set head [expr {2 * $head * (1 + [dict get $shape head_tc1] * $delta + [dict get $shape head_tc2] * $delta * $delta)}]
    }
    expr {$body + $head}
}

# A MiM unit of w by l um
proc logrex::sizing::mim {values w l} {
    set dw [expr {[dict get $values mim_dw] * 1e6}]
    expr {[dict get $values mim_ca] * ($w + $dw) * ($l + $dw)}
}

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
# device is {gm gamma flicker_1k exponent area}, flicker_1k being the
# gate-referred density at 1 kHz times the area in um2.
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
        lassign $device gm gamma flicker exponent area
        set sum [expr {$sum + $four_kt * $gamma * $gm * ($high - $low)
            + $gm * $gm * $flicker / $area * [power_integral $exponent 0 $low $high]}]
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
# times the input until the weaker output device runs out of bias
proc logrex::sizing::amplifier_thd {bias gain amplitude} {
    set samples {}
    set pi [expr {acos(-1)}]
    for {set step 0} {$step < 400} {incr step} {
        set input [expr {$amplitude / 2.0 * (1 + sin(2 * $pi * $step / 400))}]
        set up [expr {$bias + $gain * $input}]
        set down [expr {max(0.0, $bias - $gain * $input)}]
        lappend samples [expr {$up - $down}]
    }
    thd $samples
}

# DESIGN

namespace eval logrex::sizing {
    # Currents at tt with 10 uA of iref, per side where a side has one
    variable currents {
        iref 10e-6 unit 5e-6 sink 300e-6 boost 140e-6 output 300e-6
        output_cm 20e-6 trim 15e-6 gain 40e-6 tail 20e-6 cg_bias 10e-6
        vref 5e-6 servo 2.5e-6
    }

    # Inversion levels and targets that the sizes follow
    variable targets {
        cg_gm_id 17 sink_gm_id 11 pfet_gm_id 9 output_gm_id 12 gain_gm_id 15
        cm_gm_id 16 trim_gm_id 5 vy 0.4 vin 0.3 loop_pole 250e6 output_cm 1.0 vdd 1.8
    }
}

proc logrex::sizing::grid {value step} {
    expr {round(ceil($value / $step - 1e-9) * $step * 1000) / 1000.0}
}

proc logrex::sizing::even {value} {
    set count [expr {int(ceil($value - 1e-9))}]
    expr {$count % 2 ? $count + 1 : $count}
}

# Every size of the front end at tt
proc logrex::sizing::design {tables kit} {
    variable currents
    variable targets
    variable table_width
    dict with currents {}
    set values [kit_values $kit {res nominal cap nominal}]
    set n1 [dict get $tables [table_name nfet tt 1]]
    set n05 [dict get $tables [table_name nfet tt 0.5]]
    set n015 [dict get $tables [table_name nfet tt 0.15]]
    set p1 [dict get $tables [table_name pfet tt 1]]
    set p05 [dict get $tables [table_name pfet tt 0.5]]
    set s [dict create]

    # Mirror units of 5 uA a finger
    dict set s unit_n_w [grid [expr {$unit / [density_at $n1 [dict get $targets sink_gm_id]]}] 0.05]
    dict set s unit_n_l 1
    dict set s unit_p_w [grid [expr {$unit / [density_at $p1 [dict get $targets pfet_gm_id]]}] 0.05]
    dict set s unit_p_l 1
    dict set s unit_cm_w [grid [expr {$unit / [density_at $p05 [dict get $targets pfet_gm_id]]}] 0.05]
    dict set s unit_cm_l 0.5
    dict set s bias_fingers [even [expr {$iref / $unit}]]
    dict set s sink_fingers [expr {round($sink / $unit)}]
    dict set s boost_fingers [expr {round($boost / $unit)}]
    dict set s pbias_fingers [even [expr {$iref / $unit}]]

    # Common-gate pair
    dict set s cg_w $table_width
    dict set s cg_l 0.15
    set width [expr {$sink / [density_at $n015 [dict get $targets cg_gm_id]]}]
    dict set s cg_fingers [even [expr {$width / $table_width}]]

    # Gain stage and its loads
    dict set s gain_w $table_width
    dict set s gain_l 0.5
    set width [expr {$gain / [density_at $n05 [dict get $targets gain_gm_id]]}]
    dict set s gain_fingers [even [expr {$width / $table_width}]]
    dict set s load_fingers [expr {round($gain / $unit)}]

    # Output devices and sources
    dict set s out_w $table_width
    dict set s out_l 0.15
    set width [expr {$output / [density_at $n015 [dict get $targets output_gm_id]]}]
    dict set s out_fingers [expr {int(ceil($width / $table_width - 1e-9))}]
    dict set s source_fingers [expr {round(($output - $output_cm) / $unit)}]
    dict set s source_boost_fingers [expr {round($boost / $unit)}]
    dict set s source_cm_fingers [expr {round($output_cm / $unit)}]

    # Feedback divider, R2 of two segments from the bias at y
    set point [point $n05 $gain [expr {[dict get $s gain_fingers] * $table_width}]]
    set vx [dict get $point vgs]
    set r2 [expr {([dict get $targets vy] - 0.1 * $vx) / (0.9 * $output)}]
    dict set s fb_w 2.85
    dict set s fb_l [fit_length $values high_po 2.85 [expr {$r2 / 2}] 27]
    dict set s r2_segments 2
    dict set s r1_segments 18

    # x sources, fixed part and trim from the servo
    set r1 [expr {18 * [segment $values high_po 2.85 [dict get $s fb_l] 27]}]
    set r2 [expr {2 * [segment $values high_po 2.85 [dict get $s fb_l] 27]}]
    set vy [expr {($r1 * $r2 * $output + $r2 * $vx) / ($r1 + $r2)}]
    set ir1 [expr {($vx - $vy) / $r1}]
    dict set s xsource_fingers [expr {round(($sink + $ir1 - $trim) / $unit)}]
    dict set s trim_w [grid [expr {$trim / [density_at $p1 [dict get $targets trim_gm_id]]}] 0.05]
    dict set s trim_l 1

    # Miller capacitor for the loop's closed-loop pole
    set out [point $n015 $output [expr {[dict get $s out_fingers] * $table_width}]]
    set follower [follower $out $r2]
    set cc [expr {$follower / (2 * acos(-1) * $r1 * [dict get $targets loop_pole])}]
    dict set s cc_w [fit_mim $values $cc]
    dict set s cc_l [dict get $s cc_w]

    # Common-gate bias, a replica at the pair's density over R_b
    dict set s cg_bias_fingers [even [expr {$cg_bias / $unit}]]
    dict set s cg_replica_w [grid [expr {[dict get $s cg_fingers] * $table_width * $cg_bias / $sink}] 0.05]
    dict set s rb_w 0.69
    set rb [expr {[dict get $targets vin] / $cg_bias}]
    set ten [segment $values high_po 0.69 10 27]
    dict set s rb_segments [expr {int(ceil($rb / $ten))}]
    dict set s rb_l [fit_length $values high_po 0.69 [expr {$rb / [dict get $s rb_segments]}] 27]

    # Output common-mode loop
    dict set s cm_w [grid [expr {$tail / 2 / [density_at $n05 [dict get $targets cm_gm_id]] / 2}] 0.05]
    dict set s cm_l 0.5
    dict set s cm_fingers 2
    dict set s tail_fingers [expr {round($tail / $unit)}]
    dict set s cmfb_fingers [expr {round($tail / $unit)}]
    dict set s vref_w 0.69
    dict set s vref_l 10
    set total [expr {[dict get $targets vdd] / $vref}]
    set segments [expr {round($total / [segment $values xhigh_po 0.69 10 27])}]
    dict set s vref_low_segments [expr {round($segments * [dict get $targets output_cm] / [dict get $targets vdd])}]
    dict set s vref_high_segments [expr {$segments - [dict get $s vref_low_segments]}]

    # Servo of the output current, half-width fingers
    dict set s servo_n_w [grid [expr {[dict get $s unit_n_w] * $servo / $unit}] 0.05]
    dict set s servo_p_w [grid [expr {[dict get $s unit_p_w] * $servo / $unit}] 0.05]
    dict set s servo_cm_w [grid [expr {[dict get $s unit_cm_w] * $servo / $unit}] 0.05]
    dict set s servo_c_w 10
    dict set s servo_c_l 10
    dict set s servo_c_units 9

    # Decoder switches and inverters
    dict set s switch_n_w 1
    dict set s switch_p_w 2
    dict set s switch_l 0.15
    return $s
}

# Source follower gain of the output device into R2
proc logrex::sizing::follower {point r2} {
    set gm [dict get $point gm]
    set gmb [dict get $point gmb]
    expr {$gm * $r2 / (1 + ($gm + $gmb) * $r2)}
}

# Segment length on a 0.05 um grid giving a resistance
proc logrex::sizing::fit_length {values model w resistance temperature} {
    set low 0.5
    set high 200.0
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set middle [expr {($low + $high) / 2}]
        if {[segment $values $model $w $middle $temperature] < $resistance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {round($low / 0.05) * 0.05}
}

# Square MiM unit side on a 0.05 um grid giving a capacitance
proc logrex::sizing::fit_mim {values capacitance} {
    set dw [expr {[dict get $values mim_dw] * 1e6}]
    set side [expr {sqrt($capacitance / [dict get $values mim_ca]) - $dw}]
    expr {round($side / 0.05) * 0.05}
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

# PREDICTIONS

# Every figure of the sized front end at one corner of the limits, the
# distortion figures only when asked
proc logrex::sizing::evaluate {sizes tables kit corner {distortion 1}} {
    variable currents
    variable targets
    variable junction
    variable overlap
    variable table_width
    set name [dict get $corner name]
    set temperature [dict get $corner temp]
    set process [dict get $corner process]
    set scale [expr {[dict get $corner iref] / [dict get $currents iref]}]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nominal"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nominal"}]
    set values [kit_values $kit [dict create res $res cap $cap]]
    dict with sizes {}
    set unit [expr {[dict get $currents unit] * $scale}]
    set n1 [dict get $tables [table_name nfet $name 1]]
    set n05 [dict get $tables [table_name nfet $name 0.5]]
    set n015 [dict get $tables [table_name nfet $name 0.15]]
    set p1 [dict get $tables [table_name pfet $name 1]]
    set p05 [dict get $tables [table_name pfet $name 0.5]]
    set vdd [dict get $targets vdd]
    set jn [dict get $junction n]
    set jp [dict get $junction p]
    set r [dict create name $name scale $scale temperature $temperature]

    # Branch currents
    set isink [expr {$sink_fingers * $unit}]
    set iboost [expr {$boost_fingers * $unit}]
    set ixsource [expr {$xsource_fingers * $unit}]
    set igain [expr {$load_fingers * $unit}]
    set itail [expr {$tail_fingers * $unit}]
    set icg [expr {$cg_bias_fingers * $unit}]
    set ipbias [expr {$pbias_fingers * $unit}]
    set iservo [expr {$unit * $servo_p_w / $unit_p_w}]
    set iocm [expr {$iservo * $source_cm_fingers * $unit_cm_w / $servo_cm_w}]
    set ifixed [expr {$source_fingers * $unit}]
    set ioutput [expr {$ifixed + $iocm}]
    set segment [segment $values high_po $fb_w $fb_l $temperature]
    set r1 [expr {$r1_segments * $segment}]
    set r2 [expr {$r2_segments * $segment}]
    set rb [expr {$rb_segments * [segment $values high_po $rb_w $rb_l $temperature]}]
    set ivref [expr {$vdd / (($vref_low_segments + $vref_high_segments) * [segment $values xhigh_po $vref_w $vref_l $temperature])}]
    set ocm [expr {$vdd * $vref_low_segments / ($vref_low_segments + $vref_high_segments)}]

    # Operating points and node voltages
    set gain [point $n05 $igain [expr {$gain_fingers * $gain_w}]]
    set vx [dict get $gain vgs]
    set vy [expr {($r1 * $r2 * $ioutput + $r2 * $vx) / ($r1 + $r2)}]
    set ir1 [expr {($vx - $vy) / $r1}]
    set itrim [expr {$ir1 + $isink - $ixsource}]
    set vin [expr {$icg * $rb}]
    set cg [point $n015 $isink [expr {$cg_fingers * $cg_w}]]
    set eta [expr {[dict get $cg gmb] / [dict get $cg gm]}]
    set vcg [expr {[dict get $cg vgs] + $vin * (1 + $eta)}]
    set sinkp [point $n1 $isink [expr {$sink_fingers * $unit_n_w}]]
    set xsource [point $p1 $ixsource [expr {$xsource_fingers * $unit_p_w}]]
    # The servo cannot take current out of x, so a negative trim is clipped
    # here and fails its check
    set trimp [point $p1 [expr {max($itrim, 1e-9)}] $trim_w]
    set out [point $n015 $ioutput [expr {$out_fingers * $out_w}]]
    set eta_out [expr {[dict get $out gmb] / [dict get $out gm]}]
    set vg [expr {$vy * (1 + $eta_out) + [dict get $out vgs]}]
    set load [point $p1 $igain [expr {$load_fingers * $unit_p_w}]]
    set fixed [point $p1 $ifixed [expr {$source_fingers * $unit_p_w}]]
    set ocmp [point $p05 $iocm [expr {$source_cm_fingers * $unit_cm_w}]]
    set pair [point $n05 [expr {$itail / 2}] [expr {$cm_fingers * $cm_w}]]
    set tail [point $n1 $itail [expr {$tail_fingers * $unit_n_w}]]
    set cmd [point $p05 $itail [expr {$cmfb_fingers * $unit_cm_w}]]
    set replica [point $p05 $iservo $servo_cm_w]
    set boostp [point $n1 [expr {$isink + $iboost}] [expr {($sink_fingers + $boost_fingers) * $unit_n_w}]]
    foreach {key value} [list vx $vx vy $vy vin $vin vcg $vcg vg $vg ir1 $ir1 itrim $itrim \
            isink $isink iboost $iboost ioutput $ioutput r1 $r1 r2 $r2 rb $rb] {
        dict set r $key $value
    }

    # Headroom over 2 / (gm/Id) of each device that must stay saturated
    set margins [dict create]
    dict set margins sink [expr {$vin - 2 / [dict get $sinkp gm_id]}]
    dict set margins common_gate [expr {$vx - $vin - 2 / [dict get $cg gm_id]}]
    dict set margins x_source [expr {$vdd - $vx - 2 / [dict get $xsource gm_id]}]
    dict set margins gain_load [expr {$vdd - $vg - 2 / [dict get $load gm_id]}]
    dict set margins output_device [expr {$ocm - $vy - 2 / [dict get $out gm_id]}]
    dict set margins output_source [expr {$vdd - $ocm - 2 / [dict get $fixed gm_id]}]
    dict set margins cm_tail [expr {$ocm - [dict get $pair vgs] - 2 / [dict get $tail gm_id]}]

    # The common-gate bias stays, so the input nodes sink lower in bypass
    set bypass_point [point $n015 [expr {$isink + $iboost}] [expr {$cg_fingers * $cg_w}]]
    set bypass_eta [expr {[dict get $bypass_point gmb] / [dict get $bypass_point gm]}]
    set vin_bypass [expr {($vcg - [dict get $bypass_point vgs]) / (1 + $bypass_eta)}]
    dict set margins sink_in_bypass [expr {$vin_bypass - 2 / [dict get $boostp gm_id]}]
    dict set r vin_bypass $vin_bypass
    dict set r margins $margins

    # Node capacitances of one half
    set wcg [expr {$cg_fingers * $cg_w}]
    set wsink [expr {$sink_fingers * $unit_n_w}]
    set wboost [expr {$boost_fingers * $unit_n_w}]
    set wx [expr {$xsource_fingers * $unit_p_w + $trim_w}]
    set wload [expr {$load_fingers * $unit_p_w}]
    set wg [expr {$gain_fingers * $gain_w}]
    set wout [expr {$out_fingers * $out_w}]
    set wsources [expr {($source_fingers + $source_boost_fingers) * $unit_p_w + $source_cm_fingers * $unit_cm_w}]
    set poly 0.106e-15
    set cr1 [expr {$poly * $r1_segments * $fb_w * $fb_l}]
    set cr2 [expr {$poly * $r2_segments * $fb_w * $fb_l}]
    # M_byp's gate overlap stands in for the C_gd inside M_amp's C_gg
    set cnode [expr {[dict get $cg cgg] + $jn * $wcg + ($jn + $overlap) * ($wsink + $wboost)}]
    set cx [expr {($overlap + $jn) * $wcg + ($jp + $overlap) * $wx + [dict get $gain cgg] - $overlap * $wg + $cr1 / 2}]
    set cgate [expr {$jn * $wg + ($jp + $overlap) * $wload}]
    set cy [expr {$jn * $wout + $cr1 / 2 + $cr2}]
    set cout [expr {$jn * ($wout + $wcg) + ($jp + $overlap) * $wsources + 2 * [dict get $pair cgg] + 50e-15}]
    set cc [mim $values $cc_w $cc_l]
    foreach {key value} [list cnode $cnode cx $cx cgate $cgate cy $cy cout $cout cc $cc] {
        dict set r $key $value
    }

    # Amplifier half circuit, a unit current into in, the load's half at out
    set gload 2e-3
    foreach cs {1e-12 2e-12} {
        set elements [concat [input_elements x $cg [dict get $sinkp gds] [expr {2 * $cs + $cnode}]] [list \
            [list c x 0 $cx] \
            [list g x 0 [expr {[dict get $xsource gds] + [dict get $trimp gds]}]] \
            [list g x y [expr {1 / $r1}]] \
            [list c x gate [expr {$cc + $overlap * $wg}]] \
            [list gm gate 0 x 0 [dict get $gain gm]] \
            [list g gate 0 [expr {[dict get $gain gds] + [dict get $load gds]}]] \
            [list c gate 0 $cgate] \
            [list gm out y gate y [dict get $out gm]] \
            [list gm out y 0 y [dict get $out gmb]] \
            [list g out y [dict get $out gds]] \
            [list c gate y [expr {[dict get $out cgg] - 2 * $overlap * $wout}]] \
            [list c gate out [expr {$overlap * $wout}]] \
            [list g y 0 [expr {1 / $r2}]] \
            [list c y 0 $cy] \
            [list g out 0 [expr {$gload + [dict get $fixed gds] + [dict get $ocmp gds]}]] \
            [list c out 0 $cout]]]
        set amplifier [response {in x gate y out} $elements in out $gload]
        set pole [input_pole [expr {[dict get $cg gm] + [dict get $cg gmb]}] $cs $cnode]
        set bypass_elements [concat [input_elements out $bypass_point [dict get $boostp gds] [expr {2 * $cs + $cnode}]] [list \
            [list g out 0 [expr {$gload + [dict get $fixed gds] + [dict get $ocmp gds]}]] \
            [list c out 0 $cout]]]
        set bypass [response {in out} $bypass_elements in out $gload]
        set key [expr {$cs == 1e-12 ? "1p" : "2p"}]
        dict set r ac $key [dict create amplifier $amplifier bypass $bypass input_pole $pole]
    }
    set follower [follower $out $r2]
    dict set r loop_pole [expr {$follower / (2 * acos(-1) * $r1 * $cc)}]
    dict set r follower $follower

    # Noise of amplifier mode at C_s 2 pF
    set nn015 [noise_model $tables nfet $name 0.15 $temperature]
    set nn1 [noise_model $tables nfet $name 1 $temperature]
    set np1 [noise_model $tables pfet $name 1 $temperature]
    set np05 [noise_model $tables pfet $name 0.5 $temperature]
    set device {{point model length} {
        list [dict get $point gm] [dict get $model gamma] [dict get $model flicker_1k] \
            [dict get $model exponent] [expr {[dict get $point w] * $length}]
    }}
    set terms [dict create temperature $temperature low 1e3 high 100e6 gain 10 \
        capacitance [expr {4e-12 + $cnode}] \
        common_gate [apply $device $cg $nn015 $cg_l] \
        sources [list [apply $device $sinkp $nn1 1] [apply $device $xsource $np1 1] [apply $device $trimp $np1 $trim_l]] \
        resistors [list $r1] \
        output [list [apply $device $fixed $np1 1] [apply $device $ocmp $np05 0.5]]]
    dict set r noise [noise $terms]

    # Supply current of each branch in each mode
    set amplifier [dict create input [expr {2 * $ixsource}] trim [expr {2 * max($itrim, 0)}] \
        output [expr {2 * $ioutput}] gain [expr {2 * $igain}] cm_loop [expr {2 * $itail}] \
        servo [expr {2 * $iservo}] cg_bias $icg pbias $ipbias vref $ivref]
    set bypass [dict create input [expr {2 * ($isink + $iboost)}] trim 0 output 0 gain 0 \
        cm_loop [expr {2 * $itail}] servo [expr {2 * $iservo}] cg_bias $icg pbias $ipbias vref $ivref]
    dict set r branches [dict create amplifier $amplifier bypass $bypass]
    set totals [dict create]
    foreach mode {amplifier bypass} {
        set sum 0.0
        dict for {branch current} [dict get $r branches $mode] {
            set sum [expr {$sum + $current}]
        }
        dict set totals $mode $sum
    }
    dict set r totals $totals

    # Common-mode loop and servo
    set kc [expr {double($source_cm_fingers) / $cmfb_fingers}]
    dict set r cm_crossover [expr {$kc * [dict get $pair gm] / (2 * acos(-1) * $cout)}]
    set ccmfb [expr {[dict get $cmd cgg] + 2 * [dict get $ocmp cgg] + [dict get $replica cgg]}]
    dict set r cm_pole [expr {[dict get $cmd gm] / (2 * acos(-1) * $ccmfb)}]
    set cservo [expr {$servo_c_units * [mim $values $servo_c_w $servo_c_l]}]
    dict set r servo_crossover [expr {10 * $iservo / $iocm * [dict get $trimp gm] / (2 * acos(-1) * $cservo)}]
    # Largest inputs at 1% THD, bypass from the pair and amplifier mode
    # from the output devices' bias
    set bias [expr {$isink + $iboost}]
    dict set r bypass_bias $bias
    if {!$distortion} {
        return $r
    }
    set model [dict merge [current_grid $n015 $wcg] [dict create cnode $cnode cs 2e-12 isink $bias \
        vin $vin_bypass eta $bypass_eta vcg $vcg]]
    set amplitudes {}
    for {set step 4} {$step <= 24} {incr step} {
        lappend amplitudes [expr {$step * 25e-6}]
    }
    dict set r thd_input [crossing $amplitudes [list logrex::sizing::bypass_thd $model 0]]
    dict set r thd_unipolar [crossing $amplitudes [list logrex::sizing::bypass_thd $model 1]]
    set amplitudes {}
    for {set step 4} {$step <= 24} {incr step} {
        lappend amplitudes [expr {$step * 2.5e-6}]
    }
    dict set r thd_amplifier [crossing $amplitudes [list logrex::sizing::amplifier_thd $ioutput 10]]

    return $r
}

# SIZES FILE

namespace eval logrex::sizing {
    # Sections of the sizes file, each parameter with what it sizes
    variable sections {
        "BIAS MIRRORS, FINGERS OF 5 UA AT TT" {
            unit_n_w "finger width of every nfet mirror on nbias"
            unit_n_l "their length"
            unit_p_w "finger width of every pfet source on pbias"
            unit_p_l "their length"
            unit_cm_w "finger width of the pfets on the common-mode node cmfb"
            unit_cm_l "their length"
            bias_fingers "diode-connected nfet that sinks iref, giving nbias"
            pbias_fingers "nfet leg on nbias and the pfet diode it feeds, giving pbias"
            sink_fingers "sink on each input node"
            boost_fingers "extra sink on each input node, on in bypass only"
            xsource_fingers "fixed pfet source on each x node, on in amplifier mode only"
            load_fingers "pfet load of each gain-stage device, on in amplifier mode only"
            source_fingers "fixed pfet source on each output"
            source_boost_fingers "extra pfet source on each output, on in bypass only"
            source_cm_fingers "pfet source on each output driven by cmfb, in cm units"
            tail_fingers "tail of each common-mode pair"
            cmfb_fingers "pfet diode on cmfb and the one on the pairs' other side, in cm units"
            cg_bias_fingers "pfet source of the common-gate bias leg"}
        "INPUT SWITCH" {
            cg_w "finger width of M_amp and of M_byp"
            cg_l "their length"
            cg_fingers "fingers of each of M_amp and M_byp on each side"
            cg_replica_w "width of the one-finger replica in the common-gate bias leg"
            rb_w "segment width of R_b, res_high_po, under the replica"
            rb_l "its segment length"
            rb_segments "its segments in series"}
        "AMPLIFIER" {
            gain_w "finger width of each common-source gain device"
            gain_l "its length"
            gain_fingers "its fingers"
            trim_w "width of the one-finger pfet trim source on each x node, driven by the servo"
            trim_l "its length"
            out_w "finger width of each output device"
            out_l "its length"
            out_fingers "its fingers"}
        "FEEDBACK AND COMPENSATION" {
            fb_w "segment width of R1 and R2, res_high_po"
            fb_l "their segment length"
            r2_segments "segments of R2 in series"
            r1_segments "segments of R1 in series"
            cc_w "width of the Miller MiM unit from the gain node to x"
            cc_l "its length"}
        "OUTPUT COMMON-MODE LOOP" {
            cm_w "finger width of the four nfets of the two common-mode pairs"
            cm_l "their length"
            cm_fingers "fingers of each"
            vref_w "segment width of the reference divider, res_xhigh_po"
            vref_l "its segment length"
            vref_low_segments "segments from vref to vss"
            vref_high_segments "segments from vdd to vref"}
        "OUTPUT CURRENT SERVO" {
            servo_n_w "width of the nfet diode and of the nfet mirror"
            servo_p_w "width of the reference pfet on pbias"
            servo_cm_w "width of the replica pfet on cmfb"
            servo_c_w "width of a unit of the servo's MiM"
            servo_c_l "its length"
            servo_c_units "its units"}
        "DECODER" {
            switch_n_w "width of every nfet switch and inverter device"
            switch_p_w "width of every pfet switch and inverter device"
            switch_l "their length"}
    }
}

proc logrex::sizing::sizes_text {sizes} {
    variable sections
    set lines [list "* generated by make sizing, sizing/frontend.tcl over the tables of sizing/gmid.spice" \
        "* sizes of the front end in um, fingers and segments for each side"]
    set written {}
    foreach {title names} $sections {
        lappend lines "" "* $title"
        set line ".param"
        foreach {name about} $names {
            if {![dict exists $sizes $name]} {
                error "logrex: sizing: the design holds no $name"
            }
            set item "$name=[format %g [dict get $sizes $name]]"
            if {[string length "$line $item"] > 78} {
                lappend lines $line
                set line ".param"
            }
            append line " $item"
            lappend written $name
        }
        lappend lines $line
    }
    foreach name [dict keys $sizes] {
        if {$name ni $written} {
            error "logrex: sizing: $name has no section in the sizes file"
        }
    }
    return "[join $lines \n]\n"
}

# Every .param of a sizes file as a dict
proc logrex::sizing::read_sizes {path} {
    set text [read_text $path "sizes file"]
    set sizes [dict create]
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![string match ".param *" $line]} {
            error "logrex: sizing: $path has an unparsed line: $line"
        }
        foreach item [lrange $line 1 end] {
            if {![regexp {^(\w+)=([-+0-9.eE]+)$} $item -> name value] || ![string is double -strict $value]} {
                error "logrex: sizing: $path has an unparsed parameter: $item"
            }
            dict set sizes $name $value
        }
    }
    return $sizes
}

# REPORT

# A value with an SI prefix and three significant digits
proc logrex::sizing::si {value unit} {
    set magnitude [expr {abs($value)}]
    if {$magnitude == 0} {
        return "0 $unit"
    }
    foreach {scale prefix} {1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 µ 1e-9 n 1e-12 p 1e-15 f} {
        if {$magnitude >= $scale * 0.9995} {
            break
        }
    }
    set scaled [expr {$value / $scale}]
    set digits [expr {abs($scaled) >= 100 ? 0 : (abs($scaled) >= 10 ? 1 : 2)}]
    return "[format %.${digits}f $scaled] ${prefix}$unit"
}

proc logrex::sizing::row {cells} {
    return "| [join $cells { | }] |"
}

# The checks of the report, each {text pass}
proc logrex::sizing::checks {limits results} {
    set checks {}
    set reserve [spec $limits supply_reserve max]
    foreach r $results {
        set name [dict get $r name]
        set budget [budget_check [dict get $r totals] $reserve]
        lappend checks [list "$name [dict get $budget mode] mode, the larger, draws [si [dict get $budget total] A], limit [si $reserve A]" \
            [dict get $budget pass]]
        set trim [dict get $r itrim]
        lappend checks [list "$name x trim current [si $trim A], above zero" [expr {$trim > 0}]]
        dict for {device margin} [dict get $r margins] {
            lappend checks [list "$name $device saturation margin [si $margin V]" [expr {$margin > 0}]]
        }
        foreach cs {1p 2p} {
            set ac [dict get $r ac $cs]
            set bandwidth [dict get $ac amplifier bandwidth]
            set minimum [spec $limits bandwidth min]
            lappend checks [list "$name C_s $cs bandwidth [si $bandwidth Hz], limit [si $minimum Hz]" [expr {$bandwidth >= $minimum}]]
            set peaking [dict get $ac amplifier peaking]
            lappend checks [list "$name C_s $cs peaking [format %.2f $peaking] dB, limit [spec $limits peaking max] dB" [expr {$peaking <= [spec $limits peaking max]}]]
            set gain [dict get $ac amplifier gain]
            lappend checks [list "$name C_s $cs gain [format %.3f $gain]" [expr {$gain >= [spec $limits gain min] && $gain <= [spec $limits gain max]}]]
            set gain [dict get $ac bypass gain]
            lappend checks [list "$name C_s $cs bypass gain [format %.3f $gain]" [expr {$gain >= [spec $limits gain_bypass min] && $gain <= [spec $limits gain_bypass max]}]]
        }
        set noise [dict get $r noise total]
        lappend checks [list "$name noise [si $noise A], limit [si [spec $limits noise max] A]" [expr {$noise <= [spec $limits noise max]}]]
        foreach {key row} {thd_input thd_input thd_unipolar thd_input_unipolar thd_amplifier thd_amplifier} {
            set value [dict get $r $key value]
            set mark [expr {[dict get $r $key bound] eq "above" ? "at least " : ""}]
            set minimum [spec $limits $row min]
            lappend checks [list "$name $row $mark[si $value A], limit [si $minimum A]" [expr {$value >= $minimum}]]
        }
        set bias [dict get $r bypass_bias]
        set peak [spec $limits thd_input_unipolar min]
        lappend checks [list "$name bypass sink bias [si $bias A] over a one-way peak of [si $peak A]" [expr {$bias > $peak}]]
    }
    return $checks
}

proc logrex::sizing::report_text {sizes limits results checks faults} {
    set corners {}
    foreach r $results {
        lappend corners [dict get $r name]
    }
    set tt [lindex $results 0]
    set lines {}
    lappend lines "Generated by make sizing, sizing/frontend.tcl over the tables of sizing/gmid.spice. Do not edit." ""
    lappend lines "# Front-end sizing report" ""
    lappend lines "Each corner runs with its own iref, and every mirrored current follows it." \
        "The output current servo holds each output device at the fixed output" \
        "source plus the nominal common-mode part, so it follows iref as well." ""

    # Sizes
    variable sections
    lappend lines "## Sizes" "" "Widths and lengths in µm, fingers and segments for each side." "" \
        [row {parameter value "what it sizes"}] [row {--- --- ---}]
    foreach {title names} $sections {
        foreach {name about} $names {
            lappend lines [row [list $name [format %g [dict get $sizes $name]] $about]]
        }
    }
    lappend lines ""

    # Branch currents
    lappend lines "## Supply current" ""
    set header {branch}
    foreach mode {amplifier bypass} {
        foreach corner $corners {
            lappend header "$mode $corner"
        }
    }
    lappend lines [row $header] [row [lrepeat [llength $header] ---]]
    foreach branch [dict keys [dict get $tt branches amplifier]] {
        set cells [list [string map {_ { }} $branch]]
        foreach mode {amplifier bypass} {
            foreach r $results {
                lappend cells [si [dict get $r branches $mode $branch] A]
            }
        }
        lappend lines [row $cells]
    }
    set cells {total}
    foreach mode {amplifier bypass} {
        foreach r $results {
            lappend cells "**[si [dict get $r totals $mode] A]**"
        }
    }
    lappend lines [row $cells] "" \
        "The limit is [si [spec $limits supply_reserve max] A] in each mode. iref itself comes from the bench's source, not from vdd." ""

    # Bias
    lappend lines "## Bias and headroom" "" [row [concat {figure} $corners]] [row [lrepeat [expr {[llength $corners] + 1}] ---]]
    foreach {key label unit} {isink "sink, each side" A iboost "bypass boost, each side" A ioutput "output device, each side" A \
            ir1 "R1 current" A itrim "x trim current" A vin "input node" V vin_bypass "input node in bypass" V \
            vcg "common-gate bias" V vx "x node" V \
            vy "y node" V vg "output device gate" V r1 R1 Ω r2 R2 Ω} {
        set cells [list $label]
        foreach r $results {
            lappend cells [si [dict get $r $key] $unit]
        }
        lappend lines [row $cells]
    }
    foreach device [dict keys [dict get $tt margins]] {
        set cells [list "margin of [string map {_ { }} $device]"]
        foreach r $results {
            lappend cells [si [dict get $r margins $device] V]
        }
        lappend lines [row $cells]
    }
    lappend lines "" "A margin is the device's voltage less 2 / (gm/Id), its saturation voltage in moderate inversion." ""

    # Bandwidth
    lappend lines "## Input pole and bandwidth" "" \
        "The input pole is g_m/(2π(2C_s + C_node)) with g_m the pair's gm + gmb. The closed loop's pole is" \
        "A_f/(2π·R1·C_c), with A_f the output follower's gain into R2. Bandwidth, peaking and gain come from" \
        "the nodal model of one half, the common-gate pair, the x node with the Miller capacitor, the gain" \
        "stage, the follower into the divider and the output into half of the 1 kΩ load." "" \
        [row {corner C_s "input pole" "loop pole" "bandwidth" "peaking (dB)" "gain" "bypass bandwidth" "bypass gain"}] \
        [row [lrepeat 9 ---]]
    foreach r $results {
        foreach cs {1p 2p} {
            set ac [dict get $r ac $cs]
            set cs [string map {1p "1 pF" 2p "2 pF"} $cs]
            lappend lines [row [list [dict get $r name] "$cs" [si [dict get $ac input_pole] Hz] [si [dict get $r loop_pole] Hz] \
                [si [dict get $ac amplifier bandwidth] Hz] [format %.2f [dict get $ac amplifier peaking]] \
                [format %.3f [dict get $ac amplifier gain]] [si [dict get $ac bypass bandwidth] Hz] \
                [format %.3f [dict get $ac bypass gain]]]]
        }
    }
    lappend lines "" "C_node is [si [dict get $tt cnode] F], C_x [si [dict get $tt cx] F] and C_out [si [dict get $tt cout] F] at tt, with junctions estimated from the kit's cj." \
        "The bandwidth row is [si [spec $limits bandwidth min] Hz] at C_s 1 and 2 pF." ""

    # Noise
    lappend lines "## Noise" "" \
        "Input-referred from 1 kHz to 100 MHz in amplifier mode at C_s 2 pF, by the seed's expression (4) in MOS form." "" \
        [row {corner "common-gate pair" "sink and x sources" "R1" "output sources" "total"}] [row [lrepeat 6 ---]]
    foreach r $results {
        set noise [dict get $r noise]
        lappend lines [row [list [dict get $r name] [si [dict get $noise common_gate] A] [si [dict get $noise sources] A] \
            [si [dict get $noise resistors] A] [si [dict get $noise output] A] "**[si [dict get $noise total] A]**"]]
    }
    lappend lines "" "The noise row is [si [spec $limits noise max] A]." ""

    # Distortion and range
    lappend lines "## Largest input at 1% THD and dynamic range" "" \
        "Bypass mode integrates both input nodes at 10 MHz with the pair's current from the table, C_s 2 pF." \
        "Amplifier mode takes the output current as ten times the input until the weaker output device" \
        "runs out of bias. A figure marked ≥ is the largest amplitude tried." "" \
        [row {corner "bypass sink bias" "bypass, bipolar" "bypass, one way" "amplifier, one way" "dynamic range"}] [row [lrepeat 6 ---]]
    foreach r $results {
        set cells [list [dict get $r name] [si [dict get $r bypass_bias] A]]
        foreach key {thd_input thd_unipolar thd_amplifier} {
            set figure [dict get $r $key]
            set mark [expr {[dict get $figure bound] eq "above" ? "≥ " : ""}]
            lappend cells "$mark[si [dict get $figure value] A]"
        }
        set smaller [expr {min([dict get $r thd_input value], [dict get $r thd_unipolar value])}]
        set range [expr {$smaller / (2 * sqrt(2) * [dict get $r noise total])}]
        lappend cells "[format %.0f $range] ([format %.1f [expr {20 * log10($range)}]] dB)"
        lappend lines [row $cells]
    }
    lappend lines "" "The rows are [si [spec $limits thd_input min] A], [si [spec $limits thd_input_unipolar min] A] and [si [spec $limits thd_amplifier min] A]. The dynamic-range goal is 316.23 (50 dB)." ""

    # Loops
    lappend lines "## Common-mode loop and servo" "" [row {corner "loop crossover" "cmfb pole" "servo crossover"}] [row [lrepeat 4 ---]]
    foreach r $results {
        lappend lines [row [list [dict get $r name] [si [dict get $r cm_crossover] Hz] [si [dict get $r cm_pole] Hz] [si [dict get $r servo_crossover] Hz]]]
    }
    lappend lines ""

    # Planned faults
    lappend lines "## Planned faults" "" \
        "Two faults of the specification move figures that this model predicts. Both are evaluated at tt." ""
    dict with faults {}
    lappend lines [row {fault figure predicted row}] [row [lrepeat 4 ---]] \
        [row [list "compensation MiM four times larger" "bandwidth at C_s 2 pF" [si [dict get $mim ac 2p amplifier bandwidth] Hz] \
            "≥ [si [spec $limits bandwidth min] Hz]"]] \
        [row [list "master bias mirror doubled" "amplifier-mode supply current" [si [dict get $mirror totals amplifier] A] \
            "≤ [si [spec $limits supply_current max] A]"]] ""

    # Checks
    lappend lines "## Checks" "" [row {check result}] [row {--- ---}]
    foreach check $checks {
        lassign $check text pass
        lappend lines [row [list $text [expr {$pass ? "pass" : "MISS"}]]]
    }
    return "[join $lines \n]\n"
}

# The front end at tt with the compensation MiM four times larger, and
# with every mirrored current doubled
proc logrex::sizing::faults {sizes tables kit corner} {
    set larger [dict replace $sizes cc_w [expr {2 * [dict get $sizes cc_w]}] cc_l [expr {2 * [dict get $sizes cc_l]}]]
    set doubled [dict replace $corner iref [expr {2 * [dict get $corner iref]}]]
    dict create mim [evaluate $larger $tables $kit $corner 0] mirror [evaluate $sizes $tables $kit $doubled 0]
}

# MAIN

proc logrex::sizing::main {tables_folder limits_path kit folder} {
    set tables [read_tables $tables_folder]
    set limits [read_limits $limits_path]
    set sizes [design $tables $kit]
    set results {}
    foreach corner [dict get $limits corners] {
        lappend results [evaluate $sizes $tables $kit $corner]
    }
    set checks [checks $limits $results]
    set faults [faults $sizes $tables $kit [lindex [dict get $limits corners] 0]]
    set report [report_text $sizes $limits $results $checks $faults]
    foreach {name text} [list frontend_sizes.spice [sizes_text $sizes] report.md $report] {
        set out [open [file join $folder $name] w]
        puts -nonewline $out $text
        close $out
    }
    set missed 0
    foreach check $checks {
        lassign $check text pass
        if {!$pass} {
            puts "sizing: MISS $text"
            incr missed
        }
    }
    puts "sizing: [llength $checks] checks, $missed missed"
    return $missed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh sizing/frontend.tcl TABLES_FOLDER"
        exit 2
    }
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "logrex: sizing: PDK_ROOT is not set"
        exit 2
    }
    if {[catch {
        logrex::sizing::main [lindex $argv 0] [file join $root signoff frontend.limits.toml] \
            [file join $env(PDK_ROOT) sky130A] [file join $root sizing]
    } missed]} {
        puts stderr $missed
        exit 1
    }
    exit [expr {$missed > 0}]
}

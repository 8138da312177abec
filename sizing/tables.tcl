namespace eval logrex::sizing {
    variable columns {vgs id_w gm_id ft gds_id cgg_w gmb_id}
    variable drain_columns {vgs vds id_w gm_id gmb_id}
    variable lengths {0.15 0.3 0.5 1}
    variable drain_lengths {0.15 0.5 1}
    variable boltzmann 1.380649e-23

    # Table of each CI corner, as gmid.spice sweeps them
    variable processes {tt tt ss_hot ss ff_cold ff}

    # Finger width of the transistor tables, and of the nfet drain tables
    # named unit, the nfet mirrors' finger
    variable table_width 4
    variable unit_table_width 1.4
}

# GM/ID TABLES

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

# DRAIN TABLES

# A table of drain.spice as a grid over V_GS and V_DS. Each column is a
# flat list, V_DS running fastest.
proc logrex::sizing::read_drain_table {path} {
    variable drain_columns
    set table [read_table $path $drain_columns 4]
    set vgs [lsort -real -unique [dict get $table vgs]]
    set vds [lsort -real -unique [dict get $table vds]]
    set rows [llength [dict get $table vgs]]
    if {[llength $vgs] < 2 || [llength $vds] < 2 || $rows != [llength $vgs] * [llength $vds]} {
        error "logrex: sizing: $path is no full grid: $rows rows over [llength $vgs] V_GS and [llength $vds] V_DS"
    }
    set place [dict create]
    set index 0
    foreach value $vgs {
        dict set place row[format %.6f $value] $index
        incr index
    }
    set index 0
    foreach value $vds {
        dict set place column[format %.6f $value] $index
        incr index
    }
    set width [llength $vds]
    foreach name {id_w gm_id gmb_id} {
        set flat($name) [lrepeat $rows ""]
    }
    foreach a [dict get $table vgs] b [dict get $table vds] current [dict get $table id_w] \
            gm [dict get $table gm_id] gmb [dict get $table gmb_id] {
        set cell [expr {[dict get $place row[format %.6f $a]] * $width + [dict get $place column[format %.6f $b]]}]
        if {[lindex $flat(id_w) $cell] ne ""} {
            error "logrex: sizing: $path holds V_GS $a and V_DS $b twice"
        }
        if {$current <= 0} {
            error "logrex: sizing: $path holds a current of $current at V_GS $a and V_DS $b"
        }
        lset flat(id_w) $cell [expr {log($current)}]
        lset flat(gm_id) $cell $gm
        lset flat(gmb_id) $cell $gmb
    }
    dict create path $path vgs $vgs vds $vds log_id_w $flat(id_w) gm_id $flat(gm_id) gmb_id $flat(gmb_id)
}

proc logrex::sizing::drain_name {type corner length} {
    set temperature [format %g [dict get $corner temp]]
    return drain_${type}_[dict get $corner process]_${temperature}_$length
}

# The drain tables of every corner in a list of corners, as corner name,
# type and length, the nfet's unit finger at 1 um under the key unit
proc logrex::sizing::read_drain_tables {folder corners} {
    variable drain_lengths
    set tables [dict create]
    foreach corner $corners {
        foreach type {nfet pfet} {
            foreach length $drain_lengths {
                set name [drain_name $type $corner $length]
                dict set tables [dict get $corner name] $type $length [read_drain_table [file join $folder $name.txt]]
            }
        }
        set name [drain_name nfet_unit $corner 1]
        dict set tables [dict get $corner name] nfet unit [read_drain_table [file join $folder $name.txt]]
    }
    return $tables
}

# Index of the grid step holding x and the share of the way through it
proc logrex::sizing::grid_step {values x what path} {
    set count [llength $values]
    if {$x < [lindex $values 0] - 1e-12 || $x > [lindex $values end] + 1e-12} {
        error "logrex: sizing: $what [format %.4g $x] lies outside [lindex $values 0] to [lindex $values end] of $path"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set a [lindex $values $low]
    set b [lindex $values $high]
    list $low [expr {min(1.0, max(0.0, ($x - $a) / ($b - $a)))}]
}

# A column of a drain table at V_GS and V_DS, bilinear, the current
# interpolated in its logarithm
proc logrex::sizing::drain_lookup {table column vgs vds} {
    set path [dict get $table path]
    lassign [grid_step [dict get $table vgs] $vgs V_GS $path] row u
    lassign [grid_step [dict get $table vds] $vds V_DS $path] column_index v
    set width [llength [dict get $table vds]]
    set values [dict get $table [expr {$column eq "id_w" ? "log_id_w" : $column}]]
    set base [expr {$row * $width + $column_index}]
    set a [lindex $values $base]
    set b [lindex $values [expr {$base + 1}]]
    set c [lindex $values [expr {$base + $width}]]
    set d [lindex $values [expr {$base + $width + 1}]]
    set value [expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}]
    expr {$column eq "id_w" ? exp($value) : $value}
}

# V_GS at which a device carries a current density at V_DS, or, with vds
# "diode", at V_DS = V_GS. Newton steps on the logarithm of the current,
# whose slope is gm/Id, inside a bracket that bisection keeps.
proc logrex::sizing::drain_vgs {table density vds} {
    set low [lindex [dict get $table vgs] 0]
    set high [lindex [dict get $table vgs] end]
    if {$vds eq "diode"} {
        set high [expr {min($high, [lindex [dict get $table vds] end])}]
        set low [expr {max($low, [lindex [dict get $table vds] 0])}]
    }
    set at [expr {$vds eq "diode" ? $low : $vds}]
    set bottom [drain_lookup $table id_w $low $at]
    set at [expr {$vds eq "diode" ? $high : $vds}]
    set top [drain_lookup $table id_w $high $at]
    if {$density < $bottom || $density > $top} {
        error "logrex: sizing: a density of [format %.4g $density] A/um lies outside [format %.4g $bottom] to [format %.4g $top] of [dict get $table path]"
    }
    set target [expr {log($density)}]
    set v [expr {($low + $high) / 2}]
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set at [expr {$vds eq "diode" ? $v : $vds}]
        set error [expr {log([drain_lookup $table id_w $v $at]) - $target}]
        if {abs($error) < 1e-7} {
            return $v
        }
        if {$error < 0} {
            set low $v
        } else {
            set high $v
        }
        set step [expr {$v - $error / max(0.5, [drain_lookup $table gm_id $v $at])}]
        set v [expr {$step > $low && $step < $high ? $step : ($low + $high) / 2}]
    }
    return $v
}

# Saturation voltage of a device at a V_GS: 2 / (gm/Id) at the largest
# gm/Id over the table's V_DS, which triode lowers, and no less than the
# table's first V_DS, below which it holds nothing
proc logrex::sizing::drain_saturation {table vgs} {
    set vds [dict get $table vds]
    set largest [tcl::mathfunc::max {*}[lmap value $vds {drain_lookup $table gm_id $vgs $value}]]
    if {$largest <= 0} {
        error "logrex: sizing: [dict get $table path] holds no positive gm/Id at V_GS [format %.4g $vgs]"
    }
    expr {max([lindex $vds 0], 2 / $largest)}
}

namespace eval logrex::sizing {
    # Wire of each node of the front end before the layout exists: node,
    # its nets (one a half), metal, width and length of each net in um, and
    # where the length comes from. Each length holds the buses inside the
    # primitive cells, which the schematic does not.
    variable wiring {
        {input {inp inn} met2 0.5 80 "pin on the bottom edge to the input pair, sink and boost in the p-tap ring"}
        {x {x_p x_n} met2 0.5 140 "input pair's drain up to the x source at the top, the gain gate, the MiM and the divider between the halves"}
        {gain {gain_p gain_n} met1 0.3 60 "gain device to its load, the MiM over the amplifier and the output gate"}
        {y {y_p y_n} met1 0.3 40 "output device's source to the divider array between the halves"}
        {output {outp outn} met2 0.5 200 "bypass drain at the bottom up to the output sources at the top, the common-mode sense and the pin"}
        {cmfb cmfb met2 0.3 120 "common-mode loads of both halves to the loop's pair and the servo's replica"}
        {servo servo met1 0.3 60 "servo's replica and MiM to the trims of both bias chains"}
    }
}

# WIRING BUDGET

# Area, perimeter and sidewall capacitance of metal N in the nominal
# extraction style, each in aF, as a dict {area A perimeter P sidewall S distance D}
proc logrex::sizing::metal_capacitance {tech_path number} {
    if {![file readable $tech_path]} {
        error "logrex: wiring: no technology file $tech_path"
    }
    set in [open $tech_path]
    set text [read $in]
    close $in

    # Take the lines of the variant (), as the tech file repeats them for the
    # high and low capacitance variants of the extraction style
    set active 1
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^variants\s+(\S+)$} $line -> variants]} {
            set active [expr {$variants eq "*" || "()" in [split $variants ,]}]
            continue
        }
        if {!$active || ![regexp "^(defaultareacap|defaultperimeter|defaultsidewall)\\s+allm$number\\s+metal$number\\M(.*)$" $line -> kind rest]} {
            continue
        }
        set values [regexp -all -inline {\S+} $rest]
        set wanted [expr {$kind eq "defaultsidewall" ? 2 : 1}]
        if {[llength $values] != $wanted} {
            error "logrex: wiring: $tech_path has a garbled line: $line"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                error "logrex: wiring: $tech_path has a garbled line: $line"
            }
        }
        if {[dict exists $found $kind]} {
            error "logrex: wiring: $tech_path has two $kind lines of metal$number in one variant"
        }
        dict set found $kind $values
    }

    foreach kind {defaultareacap defaultperimeter defaultsidewall} {
        if {![dict exists $found $kind]} {
            error "logrex: wiring: $tech_path has no $kind line of allm$number metal$number"
        }
    }
    lassign [dict get $found defaultsidewall] sidewall distance
    dict create area [dict get $found defaultareacap] perimeter [dict get $found defaultperimeter] \
        sidewall $sidewall distance $distance
}

# Capacitance per um of a wire in F, with a neighbour at the sidewall
# distance on each side counted as ground
proc logrex::sizing::wire_per_um {capacitance width} {
    dict with capacitance {}
    expr {($width * $area + 2 * $perimeter + 2 * $sidewall) * 1e-18}
}

# The table's rows as dicts, each with its capacitance per um and per net in F
proc logrex::sizing::wiring_rows {tech_path {table ""}} {
    variable wiring
    if {$table eq ""} {
        set table $wiring
    }
    set rows {}
    set metals [dict create]
    set seen {}
    foreach entry $table {
        if {[catch {llength $entry} size] || $size != 6} {
            error "logrex: wiring: a garbled row of the budget: $entry"
        }
        lassign $entry node nets metal width length source
        if {![regexp {^\w+$} $node] || [llength $nets] == 0 || ![regexp {^met(\d)$} $metal -> number]
                || ![string is double -strict $width] || $width <= 0
                || ![string is double -strict $length] || $length <= 0 || [string trim $source] eq ""} {
            error "logrex: wiring: a garbled row of the budget: $entry"
        }
        foreach net $nets {
            if {![regexp {^\w+$} $net]} {
                error "logrex: wiring: a garbled net $net in the budget row $node"
            }
            if {$net in $seen} {
                error "logrex: wiring: the net $net has two rows in the budget"
            }
            lappend seen $net
        }
        if {![dict exists $metals $number]} {
            dict set metals $number [metal_capacitance $tech_path $number]
        }
        set per_um [wire_per_um [dict get $metals $number] $width]
        lappend rows [dict create node $node nets $nets metal $metal width $width length $length \
            source $source per_um $per_um per_net [expr {$per_um * $length}]]
    }
    if {[llength $rows] == 0} {
        error "logrex: wiring: the budget has no row"
    }
    return $rows
}

# Capacitance of each net in F
proc logrex::sizing::wiring_budget {tech_path {table ""}} {
    set budget [dict create]
    foreach row [wiring_rows $tech_path $table] {
        foreach net [dict get $row nets] {
            dict set budget $net [dict get $row per_net]
        }
    }
    return $budget
}

# The budget as lines of a markdown table
proc logrex::sizing::wiring_markdown {tech_path {table ""}} {
    set lines [list "| node | nets | metal | width (µm) | length per net (µm) | fF/µm | fF per net | length from |" \
        "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    foreach row [wiring_rows $tech_path $table] {
        dict with row {}
        lappend lines "| $node | [join $nets {, }] | $metal | [format %g $width] | [format %g $length] |\
            [format %.4f [expr {$per_um * 1e15}]] | [format %.2f [expr {$per_net * 1e15}]] | $source |"
    }
    return $lines
}

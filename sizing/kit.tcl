namespace eval logrex::sizing {
    # res_high_po subcircuit of the kit: body l + 0.247 um, w - 0.001 um,
    # one head of 345.8312 ohm over weff + 0.1558 um, body tc about 30 C
    variable high_po {dl 0.247 dw -0.001 head 345.8312 head_dw 0.1558 tnom 30}

    # res_xhigh_po subcircuit: body l - 0.0592 um, w - 0.056 um, two heads
    # of 188.2 ohm um over weff + 1.41 um, tc about 25 C
    variable xhigh_po {dl -0.0592 dw -0.056 head 188.2 head_dw 1.41 tnom 25 head_tc1 -4.3e-4 head_tc2 -1.3e-5}
}

# LIMITS AND KIT

# The corners and rows of a limits file, as lists of dicts
proc logrex::sizing::read_limits {path} {
    set text [read_text $path "limits file"]
    set corners {}
    set specs {}
    set goals {}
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
            if {$block eq "goal"} {lappend goals $entry}
            set block $name
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "logrex: sizing: $path has an unparsed line: $line"
        }
        # A comment after the value, outside any quotes
        regexp {^((?:[^"#]|"[^"]*")*)#} $value -> value
        set value [string trim $value]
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
    if {$block eq "goal"} {lappend goals $entry}
    return [dict create corners $corners specs $specs goals $goals]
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
    # Take the xhigh_po body as flat in temperature. Its value is an
    # expression of v(t1,t2), which ngspice 45 takes as a behavioural
    # resistor and so drops the model's tc1 and tc2. The kit's tc1 is still
    # evaluated, so that a garbled body model fails.
    expr [string map [list sw_sky130_fd_pr__res_xhigh_po_rs [dict get $values xhigh_po_rs]] $tc1]
    dict set values xhigh_po_tc1 0.0
    dict set values xhigh_po_tc2 0.0
    set file [file join $continuous parameters_cap_$cap.spice]
    dict set values mim_ca [kit_param $file sw_cap_mim_ca]
    dict set values mim_dw [kit_param $file sw_cap_mim_dw]
    dict set values wire [wiring_budget [file join $kit libs.tech magic sky130A.tech]]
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

# Threshold mismatch of nfet_01v8 and pfet_01v8 in V um, from the kit's
# models_global.spice
proc logrex::sizing::kit_mismatch {kit} {
    set path [file join $kit libs.tech combined continuous models_global.spice]
    set text [read_text $path "kit file"]
    set result [dict create]
    foreach type {nfet pfet} {
        if {![regexp "sw_mm_vth0_sky130_fd_pr__${type}_01v8\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]} {
            error "logrex: sizing: $path holds no threshold mismatch of ${type}_01v8"
        }
        dict set result $type $value
    }
    return $result
}

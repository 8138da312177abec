namespace eval logrex::check {
    # Probe each box in windows of 10 units (50 nm) along its length: a gap
    # across its whole width is sure to be caught from 50 nm up, a shorter
    # one only where it meets a window's end, and a notch in part of the
    # width not at all
    variable step 10
    variable sides {bottom top left right}

    # Probe a tap with its contact and a MiM plate with its mimcc, which
    # Magic keeps as types of their own
    variable probe [dict create psd psd,psc nsd nsd,nsc nwell nwell nfet nfet pfet pfet \
        xhrpoly xhrpoly uhrpoly uhrpoly mimcap mimcap,mimcc]
}

# CELL LIST

proc logrex::check::cells {} {
    global env
    set known [dict create]
    foreach entry [logrex::sizes::list_cells] {
        dict set known [lindex $entry 0] $entry
    }
    if {![info exists env(LOGREX_CELLS)]} {
        return [dict values $known]
    }
    if {![string is list $env(LOGREX_CELLS)]} {
        error "LOGREX_CELLS '$env(LOGREX_CELLS)' is not a list"
    }
    set result {}
    foreach entry $env(LOGREX_CELLS) {
        if {![string is list $entry] || [llength $entry] < 1 || [llength $entry] > 3} {
            error "LOGREX_CELLS entry '$entry' is not {name ?type? ?options?}"
        }
        lassign $entry name type options

        # bare names from sizes.tcl
        if {[llength $entry] == 1 && [dict exists $known $name]} {
            lassign [dict get $known $name] name type options
        }
        lappend result [list $name $type $options]
    }
    return $result
}

# TYPES

proc logrex::check::option {type options key default} {
    if {![string is list $options] || [llength $options] % 2} {
        error "$type options '$options' are not pairs"
    }
    return [expr {[dict exists $options $key] ? [dict get $options $key] : $default}]
}

proc logrex::check::polarity {type options} {
    set polarity [option $type $options -polarity ""]
    if {$polarity ni {n p}} {
        error "$type needs -polarity n or p, got '$polarity'"
    }
    return $polarity
}

proc logrex::check::model {type options} {
    set models $logrex::resistor::layers
    set model [option $type $options -model high_po]
    if {![dict exists $models $model]} {
        error "$type needs -model [join [dict keys $models] { or }], got '$model'"
    }
    return [dict get $models $model]
}

proc logrex::check::needs {type options} {
    switch -- $type {
        nfet_array - pfet_array {
            set dummies [option $type $options -dummies 1]
            set gate [expr {$type eq "nfet_array" ? "nfet" : "pfet"}]
            return [dict create gate $gate ring {} least [expr {$dummies eq "0" ? 0 : 2}]]
        }
        ptap_ring {
            return [dict create gate {} ring psd least 0]
        }
        nwell_ring {
            return [dict create gate {} ring nwell least 0]
        }
        mirror {
            set gate [expr {[polarity $type $options] eq "n" ? "nfet" : "pfet"}]
            return [dict create gate $gate ring {} least 2]
        }
        pair_interdigitated - pair_common_centroid {
            if {[polarity $type $options] eq "n"} {
                return [dict create gate nfet ring psd least 2]
            }
            return [dict create gate pfet ring nsd least 2]
        }
        res_high_po_array {
            set least [expr {[option $type $options -dummies 1] eq "1" ? 2 : 0}]
            return [dict create gate [model $type $options] ring psd least $least]
        }
        mim_array {
            set least [expr {[option $type $options -dummies 1] eq "1" ? 8 : 0}]
            return [dict create gate mimcap ring {} least $least]
        }
        "" {
            error "type unknown: not in layout/sizes.tcl and none given in LOGREX_CELLS"
        }
        default {
            error "unknown cell type $type"
        }
    }
}

# DICT

proc logrex::check::box {what box} {
    set numbers [expr {[string is list $box] && [llength $box] == 4}]
    foreach value [expr {$numbers ? $box : {}}] {
        if {![string is double -strict $value]} {
            set numbers 0
        }
    }
    if {!$numbers} {
        error "$what '$box' is not four numbers"
    }
    set units {}
    foreach value $box {
        if {[catch {logrex::paint::units $value $what} unit]} {
            regsub {^logrex: paint: } $unit "" unit
            error $unit
        }
        lappend units $unit
    }
    lassign $units x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "$what '$box' is empty"
    }
    return [list $units [join $box]]
}

proc logrex::check::read_dict {path} {
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {dict size $text}]} {
        error "not a dict"
    }
    foreach key {dummies ring} {
        if {![dict exists $text $key]} {
            error "no key $key"
        }
    }

    # dummies
    set dummies [dict get $text dummies]
    if {![string is list $dummies]} {
        error "dummies '$dummies' is not a list"
    }
    set boxes {}
    set index 0
    foreach dummy $dummies {
        lappend boxes [box "dummy [incr index]" $dummy]
    }

    # ring
    set ring [dict get $text ring]
    if {$ring eq ""} {
        return [dict create dummies $boxes ring {}]
    }
    if {[catch {dict size $ring}]} {
        error "ring '$ring' is not a dict"
    }
    foreach key {layer width inner} {
        if {![dict exists $ring $key]} {
            error "ring has no key $key"
        }
    }
    set layer [dict get $ring layer]
    if {$layer ni {psd nsd nwell}} {
        error "ring layer '$layer' is not psd, nsd or nwell"
    }
    set width [dict get $ring width]
    if {[catch {logrex::paint::units $width "ring width"} units]} {
        regsub {^logrex: paint: } $units "" units
        error $units
    }
    if {$units <= 0} {
        error "ring width $width is not above 0"
    }
    set inner [lindex [box "ring inner" [dict get $ring inner]] 0]
    return [dict create dummies $boxes ring [dict create layer $layer width $units inner $inner]]
}

# MAGIC

proc logrex::check::covered {layer x1 y1 x2 y2} {
    variable step
    variable probe

    # windows along the longer side
    set along_x [expr {$x2 - $x1 >= $y2 - $y1}]
    set start [expr {$along_x ? $x1 : $y1}]
    set end [expr {$along_x ? $x2 : $y2}]
    for {set a $start} {$a < $end} {incr a $step} {
        set b [expr {min($a + $step, $end)}]
        if {$along_x} {
            set window [list $a $y1 $b $y2]
        } else {
            set window [list $x1 $a $x2 $b]
        }
        magic::select clear
        magic::box values {*}$window
        magic::select area [dict get $probe $layer]
        set found [magic::select bbox]
        magic::select clear
        if {[join $found] ne [join $window]} {
            return 0
        }
    }
    return 1
}

# CELLS

proc logrex::check::cell {folder name type options} {
    variable sides
    if {[catch {needs $type $options} need]} {
        return [list $need]
    }

    # files
    set problems {}
    foreach extension {mag dict} {
        set path [file join $folder $name.$extension]
        if {![file isfile $path]} {
            lappend problems "$path is missing"
        }
    }
    if {[llength $problems]} {
        return $problems
    }

    # dict
    if {[catch {read_dict [file join $folder $name.dict]} cell]} {
        return [list "dict is unreadable: $cell"]
    }

    # policy
    set dummies [dict get $cell dummies]
    set ring [dict get $cell ring]
    set least [dict get $need least]
    if {[llength $dummies] < $least} {
        lappend problems "$type needs at least $least dummies, its dict has [llength $dummies]"
    }
    if {[dict get $need ring] ne ""} {
        if {$ring eq ""} {
            lappend problems "$type needs a ring of [dict get $need ring], its dict has no ring"
        } elseif {[dict get $ring layer] ne [dict get $need ring]} {
            lappend problems "$type needs a ring of [dict get $need ring], its dict has a ring of [dict get $ring layer]"
        }
    }
    if {[llength $dummies] && [dict get $need gate] eq ""} {
        lappend problems "$type has no devices, its dict has [llength $dummies] dummies"
        set dummies {}
    }

    # dummies
    magic::load [file join $folder $name]
    magic::units internal
    magic::snap internal
    set index 0
    foreach dummy $dummies {
        incr index
        lassign $dummy units text
        if {![covered [dict get $need gate] {*}$units]} {
            lappend problems "dummy $index at $text um is missing"
        }
    }

    # ring sides
    if {$ring ne ""} {
        set layer [dict get $ring layer]
        set shapes [logrex::paint::ring $layer {*}[dict get $ring inner] 0 [dict get $ring width]]
        foreach side $sides shape $shapes {
            if {![covered $layer {*}[lrange $shape 1 end]]} {
                lappend problems "ring side $side of $layer is broken or missing"
            }
        }
    }
    return $problems
}

proc logrex::check::run {} {
    global env
    source layout/load.tcl
    source layout/sizes.tcl
    set folder [expr {[info exists env(LOGREX_MAG)] ? $env(LOGREX_MAG) : "build/mag"}]
    set cells [cells]
    if {![llength $cells]} {
        error "no cells to check"
    }
    set failed 0
    foreach entry $cells {
        lassign $entry name type options
        if {[catch {cell $folder $name $type $options} problems]} {
            set problems [list "error: $problems"]
        }
        if {![llength $problems]} {
            puts "check-layout: $name ok"
            continue
        }
        incr failed
        foreach problem $problems {
            puts "check-layout: $name: $problem"
        }
    }
    puts "check-layout: [llength $cells] checked, $failed failed"
    return $failed
}

# Exit 1 on every error, since Magic ends a failed script with status 0
if {[catch {logrex::check::run} failed]} {
    puts stderr "check-layout: $failed"
    exit 1
}
if {$failed} {
    exit 1
}
quit -noprompt

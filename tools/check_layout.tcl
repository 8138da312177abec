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

proc logrex::check::cells {folder} {
    global env
    set known [dict create]
    foreach entry [logrex::sizes::list_cells] {
        dict set known [lindex $entry 0] $entry
    }
    if {![info exists env(LOGREX_CELLS)]} {
        set result [dict values $known]

        # the front end once built
        foreach extension {mag dict} {
            if {[file exists [file join $folder frontend.$extension]]} {
                lappend result {frontend frontend {}}
                break
            }
        }
        return $result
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
        } elseif {[llength $entry] == 1 && $name eq "frontend"} {
            set type frontend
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

# A line for each of a cell's two files that is missing
proc logrex::check::files {folder name} {
    set problems {}
    foreach extension {mag dict} {
        set path [file join $folder $name.$extension]
        if {![file isfile $path]} {
            lappend problems "$path is missing"
        }
    }
    return $problems
}

proc logrex::check::cell {folder name type options} {
    variable sides
    if {[catch {needs $type $options} need]} {
        return [list $need]
    }

    # files
    set problems [files $folder $name]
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

# TOP CELL
# Instances are placed from the top cell's .mag, each with its role from
# the top cell's dict and its dummies and ring from its own cell's dict

proc logrex::check::read_parts {path} {
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {dict size $text}]} {
        error "not a dict"
    }
    if {![dict exists $text cells]} {
        error "no key cells"
    }
    set cells [dict get $text cells]
    if {![string is list $cells]} {
        error "cells '$cells' is not a list"
    }
    if {![llength $cells]} {
        error "cells is empty"
    }
    set parts [dict create]
    foreach part $cells {
        if {[catch {dict size $part}]} {
            error "part '$part' is not a dict"
        }
        foreach key {instance cell type options band} {
            if {![dict exists $part $key]} {
                error "part '$part' has no key $key"
            }
        }
        set instance [dict get $part instance]
        if {[dict exists $parts $instance]} {
            error "instance $instance is listed twice"
        }
        dict set parts $instance [dict filter $part key cell type options band]
    }
    return $parts
}

proc logrex::check::read_uses {path} {
    set in [open $path]
    set text [read $in]
    close $in
    set lines [split $text \n]
    if {[lindex $lines 0] ne "magic"} {
        error "not a Magic layout"
    }

    # Coordinates are lambdas of 10 nm times the magscale, 1 1 when none
    set times 1
    set per 1
    if {[regexp -line {^magscale(.*)$} $text -> scale] && ![regexp {^\s+([1-9]\d*)\s+([1-9]\d*)\s*$} $scale -> times per]} {
        error "magscale '[string trim $scale]' is not two whole numbers"
    }
    set uses [dict create]
    set instance ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            use {
                if {[llength $words] < 3} {
                    error "use '$line' has no instance name"
                }
                lassign $words - cell instance
                if {[dict exists $uses $instance]} {
                    error "instance $instance is used twice"
                }
                dict set uses $instance [dict create cell $cell]
            }
            array {
                if {$instance ne ""} {
                    error "instance $instance is an array"
                }
            }
            transform - box {
                if {$instance eq ""} {
                    continue
                }
                set numbers [lrange $words 1 end]
                set count [expr {[lindex $words 0] eq "transform" ? 6 : 4}]
                if {[llength $numbers] != $count || [llength [lsearch -all -not -regexp $numbers {^-?\d+$}]]} {
                    error "$instance has $line"
                }

                # to 5 nm units, the turn of a transform as it is
                set lengths [expr {$count == 6 ? {2 5} : {0 1 2 3}}]
                foreach index $lengths {
                    set length [expr {[lindex $numbers $index] * 2 * $times}]
                    if {$length % $per} {
                        error "$instance has $line off the 5 nm grid"
                    }
                    lset numbers $index [expr {$length / $per}]
                }
                dict set uses $instance [lindex $words 0] $numbers
                if {[lindex $words 0] eq "box"} {
                    set instance ""
                }
            }
        }
    }
    dict for {instance use} $uses {
        foreach key {transform box} {
            if {![dict exists $use $key]} {
                error "instance $instance has no $key"
            }
        }
    }
    return $uses
}

# A box of a cell's own units in the top cell's
proc logrex::check::place {transform box} {
    lassign $transform a b c d e f
    lassign $box x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc logrex::check::inside {box outer} {
    lassign $box x1 y1 x2 y2
    lassign $outer a1 b1 a2 b2
    return [expr {$x1 >= $a1 && $y1 >= $b1 && $x2 <= $a2 && $y2 <= $b2}]
}

proc logrex::check::is_pfet {part} {
    set type [dict get $part type]
    if {$type eq "pfet_array"} {
        return 1
    }
    if {$type ni {pair_interdigitated pair_common_centroid mirror}} {
        return 0
    }
    return [expr {![catch {polarity $type [dict get $part options]} polarity] && $polarity eq "p"}]
}

# Problems of parts outside every ring of a kind whose cell passed
proc logrex::check::enclosed {parts uses rings kind} {
    set problems {}
    dict for {instance part} $parts {
        if {![dict exists $uses $instance]} {
            continue
        }
        set use [dict get $uses $instance]
        set box [place [dict get $use transform] [dict get $use box]]
        set whole 0
        set broken {}
        dict for {ring state} $rings {
            lassign $state opening passed
            if {[inside $box $opening]} {
                if {$passed} {
                    set whole 1
                } else {
                    lappend broken $ring
                }
            }
        }
        if {$whole} {
            continue
        }
        if {[llength $broken]} {
            lappend problems "$instance lies in [join $broken {, }], whose $kind ring failed its check"
        } else {
            lappend problems "$instance is outside every $kind ring"
        }
    }
    return $problems
}

# Cells shared by the top cells of one run are checked once
proc logrex::check::cell_once {folder name type options} {
    variable results
    set key [list $folder $name $type $options]
    if {![info exists results($key)]} {
        if {[catch {cell $folder $name $type $options} problems]} {
            set problems [list "error: $problems"]
        }
        set results($key) $problems
    }
    return $results($key)
}

proc logrex::check::top {folder name} {
    set problems [files $folder $name]
    if {[llength $problems]} {
        return $problems
    }
    if {[catch {read_parts [file join $folder $name.dict]} parts]} {
        return [list "dict is unreadable: $parts"]
    }
    if {[catch {read_uses [file join $folder $name.mag]} uses]} {
        return [list "layout is unreadable: $uses"]
    }

    # instances both ways
    dict for {instance part} $parts {
        if {![dict exists $uses $instance]} {
            lappend problems "$instance is in $name.dict but not in the layout"
        } elseif {[dict get $uses $instance cell] ne [dict get $part cell]} {
            lappend problems "$instance is cell [dict get $uses $instance cell] in the layout but [dict get $part cell] in $name.dict"
        }
    }
    dict for {instance use} $uses {
        if {![dict exists $parts $instance]} {
            lappend problems "$instance is in the layout but not in $name.dict"
        }
    }

    # each cell as a primitive of its own
    set checked [dict create]
    dict for {instance part} $parts {
        set cell [dict get $part cell]
        if {[dict exists $checked $cell]} {
            continue
        }
        set found [cell_once $folder $cell [dict get $part type] [dict get $part options]]
        dict set checked $cell [expr {![llength $found]}]
        foreach problem $found {
            lappend problems "$cell: $problem"
        }
    }

    # Place each ring's opening, or its whole box when its dict gives none:
    # such a ring has failed, and the box only names it to its parts
    set rings [dict create ptap_ring {} nwell_ring {}]
    dict for {instance part} $parts {
        set type [dict get $part type]
        if {$type ni {ptap_ring nwell_ring} || ![dict exists $uses $instance]} {
            continue
        }
        set cell [dict get $part cell]
        set use [dict get $uses $instance]
        set opening [dict get $use box]
        if {![catch {read_dict [file join $folder $cell.dict]} ring] && [dict get $ring ring] ne ""} {
            set opening [dict get $ring ring inner]
        }
        dict set rings $type $instance [list [place [dict get $use transform] $opening] [dict get $checked $cell]]
    }

    # input pairs and sinks in a p-tap ring
    set inputs [dict filter $parts script {instance part} {
        expr {[dict get $part band] eq "input" && [regexp {^(Mamp|Msink)_} $instance]}
    }]
    if {![dict size $inputs]} {
        lappend problems "$name.dict has no input pair or sink (band input, Mamp_* or Msink_*)"
    }
    lappend problems {*}[enclosed $inputs $uses [dict get $rings ptap_ring] p-tap]

    # pfets in an n-well ring
    set pfets [dict filter $parts script {instance part} {is_pfet $part}]
    lappend problems {*}[enclosed $pfets $uses [dict get $rings nwell_ring] n-well]
    return $problems
}

proc logrex::check::run {} {
    global env
    source layout/load.tcl
    source layout/sizes.tcl
    set folder [expr {[info exists env(LOGREX_MAG)] ? $env(LOGREX_MAG) : "build/mag"}]
    set cells [cells $folder]
    if {![llength $cells]} {
        error "no cells to check"
    }
    set failed 0
    foreach entry $cells {
        lassign $entry name type options
        set check [expr {$type eq "frontend" ? [list top $folder $name] : [list cell $folder $name $type $options]}]
        if {[catch $check problems]} {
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

package require json
foreach part {tables kit} {
    source [file join [file dirname [file normalize [info script]]] .. sizing $part.tcl]
}

namespace eval logrex {
    variable stretch_prefix logrex:stretch:frontend.
    variable stretch_goal dynamic_range
    # 50 dB as a ratio
    variable stretch_goal_target 316.23
}

proc logrex::stretch_text {path what} {
    if {![file readable $path]} {
        error "logrex: stretch_rows: the $what $path is missing"
    }
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
    } message]} {
        error "logrex: stretch_rows: the $what $path is unreadable: $message"
    }
    return $text
}

# Names of the [[spec]] rows with stretch = true, by the sizing study's
# reader of the limits
proc logrex::stretch_limits {path} {
    if {[catch {logrex::sizing::read_limits $path} limits]} {
        error "logrex: stretch_rows: the limits file $path: $limits"
    }
    if {[llength [dict get $limits specs]] == 0} {
        error "logrex: stretch_rows: $path has no \[\[spec\]\] row"
    }
    set names {}
    foreach entry [dict get $limits specs] {
        if {[dict exists $entry stretch] && [dict get $entry stretch] eq "true"} {
            if {![dict exists $entry name]} {
                error "logrex: stretch_rows: $path has a stretch row with no name"
            }
            lappend names [dict get $entry name]
        }
    }
    return $names
}

proc logrex::stretch_pending {path} {
    set keys {}
    foreach line [split [stretch_text $path "pending file"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lappend keys [lindex [split $line] 0]
    }
    return $keys
}

proc logrex::stretch_report {path} {
    set text [stretch_text $path report]
    if {[string trim $text] eq ""} {
        error "logrex: stretch_rows: the report $path is empty"
    }
    if {[catch {json::json2dict $text} report]} {
        error "logrex: stretch_rows: the report $path is not JSON: $report"
    }
    if {[catch {dict exists $report checks spec notes} found] || !$found} {
        error "logrex: stretch_rows: the report $path has no spec check with notes"
    }
    return $report
}

# Status of each stretch row from the spec check's notes
proc logrex::stretch_statuses {report path names} {
    set statuses [dict create]
    set noted {}
    set wrong {}
    foreach note [dict get $report checks spec notes] {
        if {![regexp {^stretch row ([\w.+-]+)(.*)$} $note -> name rest]} continue
        lappend noted $name
        if {![regexp {^, ((met|missed|not measured)( on the schematic)?):} $rest -> status]} {
            lappend wrong "$path: a note in an unknown form: $note"
        } elseif {$name ni $names} {
            lappend wrong "$path: a note on $name, which the limits file does not mark stretch: $note"
        } elseif {[dict exists $statuses $name] && [dict get $statuses $name] ne $status} {
            lappend wrong "$path: two notes on $name that disagree: $note"
        } else {
            dict set statuses $name $status
        }
    }
    foreach name $names {
        if {$name ni $noted} {
            lappend wrong "$path: no note on the stretch row $name"
        }
    }
    if {[llength $wrong]} {
        error "logrex: stretch_rows: [join $wrong \n]"
    }
    return $statuses
}

proc logrex::stretch_number {text} {
    if {[regexp {^\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(\s|$)} $text -> number]} {
        return $number
    }
    return ""
}

# The goal's computed value, or "" while it is not computed
proc logrex::stretch_goal_value {report limits_path} {
    variable stretch_goal
    set places [list [list figures $stretch_goal] [list checks goals figures $stretch_goal value]]
    foreach place $places {
        if {![catch {dict get $report {*}$place} value]} {
            set number [stretch_number $value]
            if {$number ne ""} {
                return $number
            }
        }
    }
    # An item that passed a bound of its own, as "402.5 (at least 300)"
    if {![catch {dict get $report checks goals items} items]} {
        foreach item $items {
            if {[catch {dict get $item name} name] || $name ne $stretch_goal} continue
            if {[dict exists $item status] && [dict get $item status] eq "pass" && [dict exists $item text]} {
                set number [stretch_number [dict get $item text]]
                if {$number ne ""} {
                    return $number
                }
            }
        }
    }
    return [stretch_goal_schematic $report $limits_path]
}

# The goal's expression on the schematic's worst figures, because signoff
# computes it only from figures of the extraction
proc logrex::stretch_goal_schematic {report limits_path} {
    variable stretch_goal
    if {[catch {logrex::sizing::read_limits $limits_path} limits]} {
        error "logrex: stretch_rows: the limits file $limits_path: $limits"
    }
    set expression ""
    foreach entry [dict get $limits goals] {
        if {[dict exists $entry figure] && [dict get $entry figure] eq $stretch_goal && [dict exists $entry value]} {
            set expression [dict get $entry value]
        }
    }
    if {$expression eq ""} {
        error "logrex: stretch_rows: $limits_path has no goal $stretch_goal with a value"
    }

    # Longest names first, as spec.thd_input begins spec.thd_input_unipolar
    set names [lsort -unique [regexp -all -inline {spec\.\w+} $expression]]
    set names [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} $names]
    set replacements {}
    foreach name $names {
        if {[catch {dict get $report figures $name.schematic} value]} {
            return ""
        }
        set number [stretch_number $value]
        if {$number eq ""} {
            error "logrex: stretch_rows: the figure $name.schematic is not a number: $value"
        }
        lappend replacements $name "double($number)"
    }
    set arithmetic [string map $replacements $expression]
    if {![regexp {^[-+*/(), .0-9eE]*(?:(?:min|max|double)[-+*/(), .0-9eE]*)*$} $arithmetic]} {
        error "logrex: stretch_rows: the goal $stretch_goal reads $expression, which is not arithmetic on spec figures"
    }
    if {[catch {expr $arithmetic} value]} {
        error "logrex: stretch_rows: the goal $stretch_goal reads $expression: $value"
    }
    return $value
}

proc logrex::stretch_rows {report_path pending_path limits_path} {
    variable stretch_prefix
    variable stretch_goal
    variable stretch_goal_target
    set names [stretch_limits $limits_path]
    set keys [stretch_pending $pending_path]
    set report [stretch_report $report_path]
    set statuses [stretch_statuses $report $report_path $names]
    set problems {}
    foreach name $names {
        set key $stretch_prefix$name
        set status [dict get $statuses $name]
        set met [string match "met*" $status]
        if {$met && $key in $keys} {
            lappend problems "$pending_path holds $key, and the stretch row $name was $status"
        } elseif {!$met && $key ni $keys} {
            lappend problems "$pending_path has no row $key, and the stretch row $name was $status"
        }
    }
    set key $stretch_prefix$stretch_goal
    set value [stretch_goal_value $report $limits_path]
    if {$value eq ""} {
        set met 0
        set reading "was not computed"
    } else {
        set met [expr {$value >= $stretch_goal_target}]
        set reading "is $value, [expr {$met ? "at least" : "under"}] $stretch_goal_target"
    }
    if {$met && $key in $keys} {
        lappend problems "$pending_path holds $key, and the goal $stretch_goal $reading"
    } elseif {!$met && $key ni $keys} {
        lappend problems "$pending_path has no row $key, and the goal $stretch_goal $reading"
    }
    # Rows left over from a renamed or removed stretch row
    foreach key $keys {
        if {[string match $stretch_prefix* $key]} {
            set name [string range $key [string length $stretch_prefix] end]
            if {$name ni $names && $name ne $stretch_goal} {
                lappend problems "$pending_path holds $key, and $limits_path has no stretch row $name"
            }
        }
    }
    return $problems
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/stretch_rows.tcl REPORT PENDING LIMITS"
        exit 2
    }
    if {[catch {logrex::stretch_rows {*}$argv} problems]} {
        puts stderr $problems
        exit 1
    }
    foreach problem $problems {
        puts stderr "logrex: stretch_rows: $problem"
    }
    exit [expr {[llength $problems] > 0}]
}

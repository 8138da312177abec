namespace eval logrex {
    variable sizes_file [file normalize [file join [file dirname [info script]] .. sizing frontend_sizes.spice]]
}

# Value of a parameter of sizing/frontend_sizes.spice
proc logrex::size {name} {
    variable sizes
    variable sizes_file
    if {![info exists sizes]} {
        if {![file readable $sizes_file]} {
            error "logrex: sizes: no sizes file $sizes_file"
        }
        set channel [open $sizes_file]
        set text [read $channel]
        close $channel
        set read [dict create]
        foreach line [split $text \n] {
            if {![regexp {^\.param\s+(.*)$} $line -> assignments]} continue
            foreach assignment $assignments {
                if {![regexp {^(\w+)=([0-9.]+)$} $assignment -> key value]} {
                    error "logrex: sizes: cannot read '$assignment' in $sizes_file"
                }
                dict set read $key $value
            }
        }
        set sizes $read
    }
    if {![dict exists $sizes $name]} {
        error "logrex: sizes: $sizes_file has no $name"
    }
    dict get $sizes $name
}

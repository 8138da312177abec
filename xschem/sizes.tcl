namespace eval logrex {
    variable sizing_folder [file normalize [file join [file dirname [info script]] .. sizing]]
    variable sizes_file [file join $sizing_folder frontend_sizes.spice]
}
source [file join $logrex::sizing_folder tables.tcl]
source [file join $logrex::sizing_folder design.tcl]

# Value of a parameter of sizing/frontend_sizes.spice, read by the sizing
# study's own reader
proc logrex::size {name} {
    variable sizes
    variable sizes_file
    if {![info exists sizes]} {
        set sizes [logrex::sizing::read_sizes $sizes_file]
    }
    if {![dict exists $sizes $name]} {
        error "logrex: sizes: $sizes_file has no $name"
    }
    dict get $sizes $name
}

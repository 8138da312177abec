namespace eval logrex::plot {
    variable cell frontend
    variable folder build/plot
    variable width 800

    # Each layer's color over white; Magic darkens where layers overlap
    variable colors {
        nwell {238 232 180}
        ndiff {110 200 110} nsd {150 215 150} nfet {200 80 80} ndc {140 140 140} nsc {140 140 140}
        pdiff {215 170 110} psd {225 195 150} pfet {200 80 80} pdc {140 140 140} psc {140 140 140}
        poly {225 95 95} pc {140 140 140} ppolyres {200 110 170} xpolyres {200 110 170} xpc {215 150 190}
        locali {200 200 225} viali {150 150 180}
        metal1 {120 160 245} via1 {120 120 190}
        metal2 {185 145 225} via2 {150 120 180}
        metal3 {110 205 205} via3 {100 160 160}
        metal4 {240 175 90} mimcap {230 215 180} mimcc {215 195 155}
    }
}

# PLOT TECHNOLOGY

# Write the loaded technology with a plot section of our own colors: without
# a display Magic gives every display style an empty mask, so the kit's pnm
# style paints nothing. A color map and style file of our own keep theirs.
proc logrex::plot::technology {} {
    variable folder
    variable colors
    file mkdir $folder
    set map {}
    set styles [list "" "display_styles 7"]
    set draws {}
    set index 0
    foreach {layer color} $colors {
        lappend map [join $color " "]
        lappend styles [format "%d 1 %d 0 solid 0 - logrex_%s" [expr {$index + 1}] $index $layer]
        lappend draws "     draw $layer logrex_$layer"
        incr index
    }
    write [file join $folder plot.cmap] [join $map \n]
    write [file join $folder plot.dstyle] [join $styles \n]

    # kit technology, its plot section replaced
    set kit [magic::tech filename]
    set in [open $kit]
    set lines {}
    set skipping 0
    foreach line [split [read $in] \n] {
        if {[string trim $line] eq "plot"} {
            set skipping 1
        }
        if {!$skipping} {
            lappend lines $line
        }
        if {$skipping && [string trim $line] eq "end"} {
            set skipping 0
        }
    }
    close $in
    lappend lines plot "  style pnm" "     color [file join $folder plot.cmap]" \
        "     dstyle [file join $folder plot.dstyle]" {*}$draws end
    set path [file join $folder plot.tech]
    write $path [join $lines \n]
    return $path
}

proc logrex::plot::write {path text} {
    set out [open $path w]
    puts $out $text
    close $out
}

# PLOT

proc logrex::plot::run {} {
    variable cell
    variable folder
    variable width
    variable colors
    set path build/mag/$cell.mag
    if {![file isfile $path]} {
        error "no $path, run make layout first"
    }
    set technology [technology]
    magic::tech load $technology -noprompt
    if {[file normalize [magic::tech filename]] ne [file normalize $technology]} {
        error "Magic did not load $technology"
    }
    magic::units internal
    magic::snap internal

    # Take no file locks, since make layout may be writing these cells
    magic::locking disable

    # the whole cell, every subcell expanded
    magic::addpath build/mag
    magic::load $cell
    magic::select top cell
    magic::expand
    set bbox [magic::select bbox]
    lassign $bbox x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "cell $cell is empty: $bbox"
    }
    magic::box values {*}$bbox

    # Downsample by 4 to keep the antialiasing from taking half a minute
    magic::plot parameters pnmdownsample 2
    magic::plot parameters pnmbackground 255
    set image [file join $folder $cell.pnm]
    file delete $image
    magic::plot pnm $image $width [join [dict keys $colors] ,]
    if {![file isfile $image] || [file size $image] == 0} {
        error "Magic wrote no $image"
    }
    puts "plot-layout: $image"
}

# Magic ends a script that fails with status 0, so every error exits here
if {[catch {logrex::plot::run} message]} {
    puts stderr "plot-layout: $message"
    exit 1
}
quit -noprompt

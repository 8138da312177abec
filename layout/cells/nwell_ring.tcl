proc logrex::cell::nwell_ring {name args} {
    set cell nwell_ring
    set o [logrex::paint::options $cell {
        inner_width required inner_height required ring_width required
        kit sky130A folder build/mag
    } $args]
    logrex::paint::check_kit $cell [dict get $o kit]
    set space [logrex::rules::value nwell.2a]
    set inner_x [logrex::paint::size $cell inner_width [dict get $o inner_width] $space nwell.2a]
    set inner_y [logrex::paint::size $cell inner_height [dict get $o inner_height] $space nwell.2a]
    set width [logrex::paint::size $cell ring_width [dict get $o ring_width] [logrex::rules::value nwell.1] nwell.1]

    # tap inside the well ring by difftap.10 on both sides
    set enclosure [logrex::rules::units difftap.10]
    set tap_width [expr {$width - 2 * $enclosure}]
    set ring [logrex::tap::ring nsd nsc [expr {$inner_x + 2 * $enclosure}] [expr {$inner_y + 2 * $enclosure}] $tap_width]
    set shapes [logrex::paint::transform [dict get $ring shapes] none [expr {-$enclosure}] [expr {-$enclosure}]]
    set port [lindex [logrex::paint::transform [list [dict get $ring port]] none [expr {-$enclosure}] [expr {-$enclosure}]] 0]
    set shapes [concat [logrex::paint::ring nwell 0 0 $inner_x $inner_y 0 $width] $shapes]
    return [logrex::tap::cell $name [dict get $o folder] $shapes W $port nwell $width $inner_x $inner_y]
}

proc logrex::cell::ptap_ring {name args} {
    set cell ptap_ring
    set o [logrex::paint::options $cell {
        inner_width required inner_height required ring_width required
        kit sky130A folder build/mag
    } $args]
    logrex::paint::check_kit $cell [dict get $o kit]
    set space [logrex::rules::value difftap.3]
    set inner_x [logrex::paint::size $cell inner_width [dict get $o inner_width] $space difftap.3]
    set inner_y [logrex::paint::size $cell inner_height [dict get $o inner_height] $space difftap.3]
    set least [expr {[logrex::rules::value licon.1] + 2 * [logrex::rules::value licon.7]}]
    set width [logrex::paint::size $cell ring_width [dict get $o ring_width] $least "licon.1 and licon.7"]

    set ring [logrex::tap::ring psd psc $inner_x $inner_y $width]
    return [logrex::tap::cell $name [dict get $o folder] [dict get $ring shapes] \
        B [dict get $ring port] psd $width $inner_x $inner_y]
}

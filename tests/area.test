source [file join [file dirname [file normalize [info script]]] common.tcl]
package require json

# Area in the generator's dict against signoff's figure CELL.area_um2
proc area_pair {report folder name} {
    set figures [dict get [json::json2dict [read_file $report]] figures]
    if {![dict exists $figures $name.area_um2]} {
        error "$report has no figure $name.area_um2"
    }
    set cell [read_file [file join $folder $name.dict]]
    return [list [dict get $cell area_um2] [dict get $figures $name.area_um2]]
}

proc same_area {pair} {
    lassign $pair ours theirs
    expr {abs($ours - $theirs) < 1e-6}
}

set report [file join $root build signoff primitives report.json]
set folder [file join $root build mag]
foreach name {nfet_array_m pfet_array_l ptap_ring_s nwell_ring_m mirror_m pair_common_centroid_l res_high_po_array_m mim_array_l} {
    test area_$name "$name area equals signoff's" -body {
        same_area [area_pair $report $folder $name]
    } -result 1
}

test area_report_missing "a missing report fails" -body {
    area_pair [file join $root build nothing report.json] $folder nfet_array_m
} -returnCodes error -match glob -result {couldn't open*}
test area_figure_missing "a report without the figure fails" -body {
    area_pair [file join $root tests cases report_without_area.json] $folder nfet_array_m
} -returnCodes error -match glob -result {*has no figure nfet_array_m.area_um2}
test area_garbled "a garbled report fails" -body {
    area_pair [file join $root tests cases report_garbled.json] $folder nfet_array_m
} -returnCodes error -match glob -result *
test area_differs "areas one part in a million apart differ" -body {
    list [same_area {29.2635 29.26353}] [same_area {29.26353 29.2635}] [same_area {29.2635 29.2635}]
} -result {0 0 1}

cleanupTests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root netlist primitives.tcl]
source [file join $root layout sizes.tcl]

# One segment of each resistor model and MiM units of 6 and 12 um, drawn by
# the generators and extracted by signoff before any array is trusted, and
# two arrays of shapes that layout/sizes.tcl does not hold
cd $root
set folder build/test/passive_extract
file delete -force $folder
file mkdir $folder
set cells {
    extract_high_po res_high_po_array {-model high_po -w 0.69 -l 4.16 -fingers 1 -multiplier 1 -series 1 -parallel 1 -dummies 0}
    extract_xhigh_po res_high_po_array {-model xhigh_po -w 0.69 -l 4.16 -fingers 1 -multiplier 1 -series 1 -parallel 1 -dummies 0}
    extract_mim mim_array {-w 6 -l 6 -fingers 1 -multiplier 1 -dummies 0}
    extract_mim_large mim_array {-w 12 -l 12 -fingers 1 -multiplier 1 -dummies 0}
    extract_mim_oblong mim_array {-w 4 -l 8 -fingers 2 -multiplier 1 -dummies 1}
    extract_res_rows res_high_po_array {-model high_po -w 2.85 -l 3 -fingers 3 -multiplier 3 -series 3 -parallel 3 -dummies 1}
}
run_magic tests/passive_cells.tcl [list LOGREX_OUT $folder LOGREX_CELLS $cells]

# schematics and a configuration of their own, with capacitance alone,
# under which the devices' terminals keep the port names
foreach {name type options} $cells {
    set out [open [file join $folder $name.spice] w]
    puts $out [logrex::netlist::cell $name $type $options]
    close $out
}
set out [open [file join $folder passives.toml] w]
puts $out "include = \"signoff/primitives.limits.toml\"

\[library\]
cells = \[\"extract_high_po\", \"extract_xhigh_po\", \"extract_mim\", \"extract_mim_large\", \"extract_mim_oblong\", \"extract_res_rows\"\]
layout = \"$folder/{cell}.mag\"
schematic = \"$folder/{cell}.spice\"
parasitics = \"c\""
close $out
foreach {name type options} $cells {
    file delete -force build/extracted/$name.spice
}
set status [catch {exec signoff extract $folder/passives.toml extract_high_po extract_xhigh_po extract_mim extract_mim_large extract_mim_oblong extract_res_rows 2>@1} output]

# Device lines of an extracted netlist, terminals sorted
proc devices {path} {
    set result {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^X\S+ (.*) (sky130_fd_pr__\S+)(.*)$} $line -> terminals model parameters]} {
            lappend result [list [lsort $terminals] $model [lsort [string trim $parameters]]]
        }
    }
    return $result
}

test extract_status "signoff extracts all six and matches them to their schematics" -body {
    list $status [regexp -all {wrote build/extracted/extract_} $output]
} -result {0 6}
test extract_high_po "an xhrpoly segment with xpc heads is a res_high_po_0p69 from slot to slot" -body {
    devices build/extracted/extract_high_po.spice
} -result {{{B N P} sky130_fd_pr__res_high_po_0p69 l=4.16}}
test extract_xhigh_po "a uhrpoly segment with xpc heads is a res_xhigh_po_0p69" -body {
    devices build/extracted/extract_xhigh_po.spice
} -result {{{B N P} sky130_fd_pr__res_xhigh_po_0p69 l=4.16}}
test extract_mim "a capm unit over metal3 with mimcc is a cap_mim_m3_1, top plate first" -body {
    set line [lindex [regexp -all -inline -line {^X\S+ .*$} [read_file build/extracted/extract_mim.spice]] 0]
    lrange $line 1 end
} -result {TOP BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6}
test extract_oblong "an oblong unit keeps w across and l upwards" -body {
    set lines [regexp -all -inline -line {^X\S+ .*$} [read_file build/extracted/extract_mim_oblong.spice]]
    lsort -unique [lmap line $lines {lrange $line 1 end}]
} -result {{BOT BOT sky130_fd_pr__cap_mim_m3_1 l=8 w=4} {TOP BOT sky130_fd_pr__cap_mim_m3_1 l=8 w=4}}

# COUPLING UNDER THE TOP PLATE
# Capacitance between TOP and BOT that Magic adds beside the device
proc coupling {path} {
    set total 0.0
    foreach {-> a b value} [regexp -all -inline -line {^C\S+ (\S+) (\S+) (\S+)$} [read_file $path]] {
        if {[lsort [list $a $b]] eq {BOT TOP}} {
            set total [expr {$total + $value}]
        }
    }
    if {$total == 0} {
        error "$path has no capacitance between TOP and BOT"
    }
    return $total
}

# Per um2 of metal4 and per um of its edge, from the 6 and 12 um units,
# whose metal4 lies 0.075 um inside the capm and whose leads are equal
proc coefficients {small large} {
    set sides {}
    foreach w {6 12} {
        lappend sides [expr {$w - 0.15}]
    }
    lassign $sides a b
    set area_small [expr {$a * $a}]
    set area_large [expr {$b * $b}]
    set edge_small [expr {4 * $a}]
    set edge_large [expr {4 * $b}]
    set determinant [expr {$area_large * $edge_small - $area_small * $edge_large}]
    set per_area [expr {($large * $edge_small - $small * $edge_large) / $determinant}]
    set per_edge [expr {($area_large * $small - $area_small * $large) / $determinant}]
    return [list $per_area $per_edge]
}

test extract_coupling "the coupling grows with the metal4 at Magic's metal4 over metal3 overlap, 84.03 aF/um2" -body {
    lassign [coefficients [coupling build/extracted/extract_mim.spice] [coupling build/extracted/extract_mim_large.spice]] per_area per_edge
    list [expr {abs($per_area / 84.03e-18 - 1) < 0.1}] [expr {$per_edge > 0 && $per_edge < 70.52e-18}]
} -result {1 1}
test extract_coupling_known "the fit gives back the coefficients of made-up couplings" -body {
    set small [expr {5.85 * 5.85 * 80e-18 + 4 * 5.85 * 20e-18}]
    set large [expr {11.85 * 11.85 * 80e-18 + 4 * 11.85 * 20e-18}]
    lmap value [coefficients $small $large] {format %.3g $value}
} -result {8e-17 2e-17}
test extract_coupling_none "a netlist with no coupling between the plates fails" -body {
    set out [open $folder/case_bare.spice w]
    puts $out ".subckt extract_mim TOP BOT\nX0 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6\nCw1 BOT untied_substrate 1.5e-15\n.ends"
    close $out
    coupling $folder/case_bare.spice
} -returnCodes error -match glob -result {*has no capacitance between TOP and BOT}

# STAND-IN FOR THE MIM VALUE ROW
# signoff's figure of mim_array_m less the overlap under the metal4 over
# its mimcc, at the coefficient fitted above
proc reading {log} {
    set text [read_file $log]
    set result {}
    foreach name {capacitance capacitance_schematic} {
        if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            error "$log has no $name"
        }
        lappend result $value
    }
    return $result
}

proc without_overlap_pct {capacitance schematic overlap} {
    expr {100 * abs($capacitance - $overlap - $schematic) / $schematic}
}

set sizes [dict get $logrex::sizes::cells mim_array m]
set side [expr {[dict get $sizes -w] - 0.15}]
set units [expr {[dict get $sizes -fingers] * [dict get $sizes -multiplier]}]
set per_area [lindex [coefficients [coupling build/extracted/extract_mim.spice] [coupling build/extracted/extract_mim_large.spice]] 0]
set overlap [expr {$units * $side * $side * $per_area}]
puts "mim_overlap = $overlap"
foreach corner {tt ss_hot ff_cold} {
    if {![catch {reading build/signoff/primitives/spec/mim/$corner/run.log} values]} {
        puts "mim_without_overlap_pct_$corner = [without_overlap_pct {*}$values $overlap]"
    }
    test mim_without_overlap_$corner "mim_array_m at $corner reads within 5% of its schematic without the overlap under its mimcc" -body {
        lassign [reading build/signoff/primitives/spec/mim/$corner/run.log] capacitance schematic
        expr {[without_overlap_pct $capacitance $schematic $overlap] <= 5}
    } -result 1
}
test mim_without_overlap_past "5.1% left after the overlap reads past the limit, above and below" -body {
    list [expr {[without_overlap_pct 320e-15 300e-15 4.7e-15] > 5}] [expr {[without_overlap_pct 300e-15 300e-15 15.3e-15] > 5}]
} -result {1 1}
test mim_reading_missing "a missing run log fails" -body {
    reading build/signoff/primitives/spec/mim/nocorner/run.log
} -returnCodes error -match glob -result {couldn't open*}
test mim_reading_garbled "a log without the schematic's figure fails" -body {
    set out [open $folder/case_log.txt w]
    puts $out "capacitance = 3.2e-13\ncapacitance_schematic = none"
    close $out
    reading $folder/case_log.txt
} -returnCodes error -match glob -result {*has no capacitance_schematic}

test extract_other_device "a netlist of another device is told apart" -body {
    set out [open $folder/case_other.spice w]
    puts $out ".subckt extract_high_po P N B\nX0 P N B sky130_fd_pr__res_generic_po l=4.16 w=0.69\n.ends"
    close $out
    devices $folder/case_other.spice
} -result {{{B N P} sky130_fd_pr__res_generic_po {l=4.16 w=0.69}}}
test extract_missing "a missing extraction fails" -body {
    devices $folder/case_absent.spice
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests

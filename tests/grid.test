source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root layout load.tcl]

# GRID CONVERSION
test grid_015 "0.15 um is 30 units" -body {logrex::paint::units 0.15} -result 30
test grid_029 "0.29 um is 58 units, where int() gives 57" -body {
    list [logrex::paint::units 0.29] [expr {int(0.29 / 0.005)}]
} -result {58 57}
test grid_042 "0.42 um is 84 units, and fmod misjudges it too" -body {
    list [logrex::paint::units 0.42] [expr {fmod(0.42, 0.005) > 0.004}]
} -result {84 1}
test grid_fmod "0.15 um is on the grid though fmod says otherwise" -body {
    list [logrex::paint::units 0.15] [expr {fmod(0.15, 0.005) > 0.004}]
} -result {30 1}
test grid_off "a size 0.4 units off the grid is rejected" -body {
    logrex::paint::units 0.152
} -returnCodes error -result {logrex: paint: size 0.152 um is off the 5.0 nm grid}
test grid_tolerance "a size within a tenth of a unit is taken" -body {
    logrex::paint::units 0.1500004
} -result 30
test grid_garbled "a size that is no number is rejected" -body {
    logrex::paint::units 0.1.5
} -returnCodes error -result {logrex: paint: size '0.1.5' is not a number}
test grid_empty "an empty size is rejected" -body {
    logrex::paint::units ""
} -returnCodes error -result {logrex: paint: size '' is not a number}
test grid_back "units back to um" -body {logrex::paint::um 58} -result 0.29

# RULES AND KIT
test rule_known "a rule by its name" -body {logrex::rules::value licon.14} -result 0.19
test rule_unknown "an unknown rule fails" -body {
    logrex::rules::value poly.99
} -returnCodes error -result {logrex: rules: unknown rule poly.99}
test kit_known "sky130A is the kit" -body {logrex::paint::check_kit nfet_array sky130A} -result {}
test kit_unknown "the made-up kit nokit is rejected" -body {
    logrex::paint::check_kit nfet_array nokit
} -returnCodes error -result {logrex: nfet_array: unknown kit nokit, expected one of sky130A}

# AREA OF THE WRITTEN GDS
test area_implant "a p-tap reaches psd.5a past its paint" -body {
    logrex::paint::area {{psd 0 0 100 100}}
} -result 0.5625
test area_metal "metal reaches no further than painted" -body {
    logrex::paint::area {{metal1 0 0 100 100}}
} -result 0.25
test area_none "no shapes is an error" -body {
    logrex::paint::area {}
} -returnCodes error -result {logrex: paint: no shapes}

cleanupTests

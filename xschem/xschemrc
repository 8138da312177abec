source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set logrex_xschem [file normalize [file dirname [info script]]]
append XSCHEM_LIBRARY_PATH :$logrex_xschem
source $logrex_xschem/sizes.tcl

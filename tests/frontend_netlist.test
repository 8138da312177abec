source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools check_netlist.tcl]
source [file join $root sizing frontend.tcl]

set netlist [file join $root build netlist frontend.spice]
set sizes [logrex::sizing::read_sizes [file join $root sizing frontend_sizes.spice]]
set scratch [file join $root build test frontend_netlist]
file mkdir $scratch

# Devices of a netlist as name, nets and parameters, continuation lines joined
proc devices {path} {
    set text [string map [list "\n+" ""] [read_file $path]]
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} continue
        set nets {}
        set parameters [dict create]
        foreach word [regexp -all -inline {\S+='[^']*'|\S+} $rest] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend nets $word
            }
        }
        dict set result $name [dict create nets $nets parameters $parameters]
    }
    return $result
}

# NETLIST CHECK

set device "XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=1.4 nf=1 mult=2 m=2"

test netlist-check-1.1 {a clean netlist passes} -body {
    logrex::check_netlist [write_file clean.spice "* title\n$device\n.end\n"]
} -result ok

test netlist-check-1.2 {a value that xschem could not resolve fails} -body {
    logrex::check_netlist [write_file unresolved.spice "* title\nXM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=1.4 nf=1 mult=?\n+ m=?\n.end\n"]
} -returnCodes error -match glob -result {*:2: unresolved value: XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=1.4 nf=1 mult=?*}

test netlist-check-1.3 {an attribute left as tcleval fails} -body {
    logrex::check_netlist [write_file tcleval.spice "* title\nXM1 d g s b sky130_fd_pr__nfet_01v8 L=tcleval(\[logrex::size cg_l\])\n.end\n"]
} -returnCodes error -match glob -result {*:2: unresolved value: *}

test netlist-check-1.4 {a pin without a label fails} -body {
    logrex::check_netlist [write_file unlabelled.spice "* title\nXM1 d g net3 b sky130_fd_pr__nfet_01v8 L=1 W=1.4\n.end\n"]
} -returnCodes error -match glob -result {*:2: unlabelled net net3: *}

test netlist-check-1.5 {a missing netlist fails} -body {
    logrex::check_netlist [file join $scratch nothing.spice]
} -returnCodes error -match glob -result {logrex: check_netlist: *nothing.spice is missing}

test netlist-check-1.6 {an empty netlist fails} -body {
    logrex::check_netlist [write_file empty.spice "\n"]
} -returnCodes error -match glob -result {logrex: check_netlist: *empty.spice is empty}

test netlist-check-1.7 {the command line fails on a bad netlist and passes a good one} -body {
    set script [file join $root tools check_netlist.tcl]
    list [catch {exec tclsh $script [file join $scratch unresolved.spice] 2>@1}] \
        [catch {exec tclsh $script [file join $scratch clean.spice] 2>@1}]
} -result {1 0}

# SIZES IN XSCHEM

source [file join $root xschem sizes.tcl]

proc size_from {text name} {
    set logrex::sizes_file [write_file sizes.spice $text]
    unset -nocomplain logrex::sizes
    logrex::size $name
}

test xschem-size-1.1 {a parameter of the sizes file is read as written} -body {
    size_from "* sizes\n.param cg_w=4 cg_l=0.15\n.param sink_fingers=60\n" cg_l
} -result 0.15

test xschem-size-1.2 {a name the sizes file lacks fails} -body {
    size_from "* sizes\n.param cg_w=4\n" cg_fingers
} -returnCodes error -match glob -result {logrex: sizes: *sizes.spice has no cg_fingers}

test xschem-size-1.3 {a garbled parameter fails} -body {
    size_from "* sizes\n.param cg_w=4u\n" cg_w
} -returnCodes error -match glob -result {logrex: sizing: *sizes.spice has an unparsed parameter: cg_w=4u}

test xschem-size-1.5 {a garbled file keeps failing rather than answer from what it read before the fault} -body {
    set logrex::sizes_file [write_file sizes.spice "* sizes\n.param cg_w=4\n.param cg_l=0.15u\n"]
    unset -nocomplain logrex::sizes
    list [catch {logrex::size cg_w}] [catch {logrex::size cg_w}]
} -result {1 1}

test xschem-size-1.4 {a missing sizes file fails} -body {
    set logrex::sizes_file [file join $scratch nothing.spice]
    unset -nocomplain logrex::sizes
    logrex::size cg_w
} -returnCodes error -match glob -result {logrex: sizing: no sizes file *nothing.spice}

# THE CELL'S NETLIST

test frontend-netlist-1.1 {the netlist holds the front end's .subckt line in the port order} -body {
    regexp -inline -line {^\.subckt frontend .*$} [read_file $netlist]
} -result {{.subckt frontend inp inn outp outn mode iref vdd vss}}

test frontend-netlist-1.2 {every device carries mult for the kit's mismatch and m for the count, equal} -body {
    set wrong {}
    dict for {name device} [devices $netlist] {
        set parameters [dict get $device parameters]
        set count [expr {[dict exists $parameters MF] ? [dict get $parameters MF] : [dict get $parameters mult]}]
        if {![dict exists $parameters m] || [dict get $parameters m] != $count} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

# Each role's width, length and count in the sizes file, as a pattern of
# device names, width, length and count; a switch takes switch_n_w or
# switch_p_w by its type, a gate_switch gate_switch_n_w or gate_switch_p_w
set roles {
    Mbias unit_n_w unit_n_l bias_fingers
    Mpleg unit_n_w unit_n_l pbias_fingers
    Mpbias unit_p_w unit_p_l pbias_fingers
    Mxleg unit_n_w unit_n_l xbias_fingers
    Mxbias unit_p_w unit_p_l xbias_fingers
    Mxtrim trim_w trim_l trim_fingers
    Moleg unit_n_w unit_n_l obias_fingers
    Mobias unit_p_w unit_p_l obias_fingers
    Motrim trim_w trim_l out_trim_fingers
    Mcgbias unit_p_w unit_p_l cg_bias_fingers
    Mreplica cg_replica_w cg_l 1
    Mamp_? cg_w cg_l cg_fingers
    Mbyp_? cg_w cg_l cg_fingers
    Msink_? unit_n_w unit_n_l sink_fingers
    Mboost_? unit_n_w unit_n_l boost_fingers
    Mboost_tail_? boost_switch_w switch_l 1
    Mboost_input_? boost_switch_w switch_l 1
    Mxsource_? unit_p_w unit_p_l xsource_fingers
    Mpsource_? unit_p_w unit_p_l psource_fingers
    Msteer_?_? steer_w steer_l steer_fingers
    Mtail_feedback tail_feedback_w unit_n_l tail_feedback_fingers
    Mgain_? gain_w gain_l gain_fingers
    Mload_? unit_p_w unit_p_l load_fingers
    Mout_? out_w out_l out_fingers
    Mfixed_? unit_p_w unit_p_l source_fingers
    Mcm_? unit_cm_w unit_cm_l source_cm_fingers
    Mcmfb unit_cm_w unit_cm_l cmfb_fingers
    Mcm_other unit_cm_w unit_cm_l cmfb_fingers
    Mcm_ref_? cm_w cm_l cm_fingers
    Mvref_replica cm_w cm_l cm_fingers
    Mvref_source unit_p_w unit_p_l vref_source_fingers
    Mcm_out_? cm_w cm_l cm_fingers
    Mtail_? unit_n_w unit_n_l tail_fingers
    Mservo_ref unit_p_w unit_p_l servo_fingers
    Mservo_diode unit_n_w unit_n_l servo_fingers
    Mservo_mirror unit_n_w unit_n_l servo_fingers
    Mservo_replica unit_cm_w unit_cm_l servo_cm_fingers
    Minvert_? switch switch_l 1
    Mbuffer_? switch switch_l 1
    Mlate_* switch switch_l 1
    Mnand_p? switch switch_l 1
    Mnand_n? gate_switch switch_l 1
    Mnor_p? gate_switch switch_l 1
    Mnor_n? switch switch_l 1
    Men_* switch switch_l 1
    Mpass_?_gate_* gate_switch switch_l 1
    Moff_gate_* gate_switch switch_l 1
    Mcopy_amp cg_w cg_l copy_fingers
    Mcopy_bypass cg_w cg_l copy_fingers
    Mcopy_sink unit_n_w unit_n_l copy_sink_fingers
    Mdiode_? diode_w diode_l 1
    Mbleed_? unit_n_w unit_n_l bleed_fingers
    Mpull_? pull_w switch_l 1
    Cc_? cc_w cc_l 1
    Cservo servo_c_w servo_c_l servo_c_units
    Cvcg vcg_cap_w vcg_cap_l vcg_cap_fingers
    Cdelay delay_cap_w delay_cap_l 1
}

# Devices matched by no role or by two, and devices whose sizes differ
proc size_problems {all roles sizes} {
    set problems {}
    dict for {name device} $all {
        if {[string match {R*} $name]} continue
        set matched {}
        foreach {pattern width length count} $roles {
            if {[string match $pattern $name]} {
                lappend matched [list $width $length $count]
            }
        }
        if {[llength $matched] != 1} {
            lappend problems "$name matches [llength $matched] roles"
            continue
        }
        lassign [lindex $matched 0] width length count
        set parameters [dict get $device parameters]
        if {$width in {switch gate_switch}} {
            set width ${width}_[expr {[string match *pfet* [lindex [dict get $device nets] end]] ? "p" : "n"}]_w
        }
        set expected [list [dict get $sizes $width] [dict get $sizes $length] \
            [expr {[string is integer $count] ? $count : [dict get $sizes $count]}]]
        set found [list [dict get $parameters W] [dict get $parameters L] \
            [expr {[dict exists $parameters MF] ? [dict get $parameters MF] : [dict get $parameters mult]}]]
        foreach a $expected b $found {
            if {$a != $b} {
                lappend problems "$name $found, not $expected"
                break
            }
        }
    }
    return $problems
}

test frontend-netlist-1.3 {every device's width, length and count are its role's in the sizes file} -body {
    size_problems [devices $netlist] $roles $sizes
} -result {}

test frontend-netlist-1.6 {a device of no role, one of a wrong count and a gate switch of the other type's width are named} -body {
    set all [devices [write_file roles.spice "* title
XMsink_p inp iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.4 nf=1 mult=59 m=59
XMspare_p a b vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.4 nf=1 mult=1 m=1
XMpass_n_gate_amp vcg en_amp gate_amp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 mult=1 m=1
.end
"]]
    size_problems $all $roles {unit_n_w 1.4 unit_n_l 1 sink_fingers 60 switch_l 0.15 gate_switch_n_w 2 gate_switch_p_w 4}
} -result {{Msink_p 1.4 1 59, not 1.4 1 60} {Mspare_p matches 0 roles} {Mpass_n_gate_amp 4 0.15 1, not 2 0.15 1}}

# The schematic draws each resistor segment, so its count is tested here
test frontend-netlist-1.4 {the resistor strings have the sizes file's segments and lengths} -body {
    set all [devices $netlist]
    set result {}
    foreach {prefix count length} {
        1_p r1_segments fb_l 1_n r1_segments fb_l 2_p r2_segments fb_l 2_n r2_segments fb_l
        b rb_segments rb_l vref vref_segments vref_l
        zero servo_zero_segments servo_zero_l cc_p cc_zero_segments cc_zero_l cc_n cc_zero_segments cc_zero_l
        shift shift_segments shift_l delay 1 delay_l
    } {
        set names [dict keys $all "R${prefix}\\\[*\\\]"]
        set lengths {}
        foreach name $names {
            lappend lengths [dict get $all $name parameters L]
        }
        set segments [expr {[string is integer $count] ? $count : [dict get $sizes $count]}]
        lappend result [expr {[llength $names] == $segments \
            && [lsort -unique $lengths] == [dict get $sizes $length]}]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1}

test frontend-netlist-1.5 {R1 runs from x to y and R2 from y to ytail in one string each} -body {
    set all [devices $netlist]
    set result {}
    foreach side {p n} {
        foreach {prefix from to} [list 1_$side x_$side y_$side 2_$side y_$side ytail] {
            set ends {}
            dict for {name device} $all {
                if {![string match "R${prefix}\\\[*\\\]" $name]} continue
                foreach net [lrange [dict get $device nets] 0 1] {
                    if {[dict exists $ends $net]} {
                        dict unset ends $net
                    } else {
                        dict set ends $net 1
                    }
                }
            }
            lappend result [lsort [dict keys $ends]]
        }
    }
    set result
} -result {{x_p y_p} {y_p ytail} {x_n y_n} {y_n ytail}}

cleanupTests

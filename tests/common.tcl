package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Magic in batch on a script from the project's root, environment added
proc run_magic {script {environment {}}} {
    global magicrc env
    set saved [dict create]
    dict for {key value} $environment {
        if {[info exists env($key)]} {
            dict set saved $key $env($key)
        }
        set env($key) $value
    }
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc $script < /dev/null 2>@1
    } output]
    dict for {key value} $environment {
        if {[dict exists $saved $key]} {
            set env($key) [dict get $saved $key]
        } else {
            unset env($key)
        }
    }
    if {$status || [string match "*Error parsing*" $output]} {
        error "magic failed on $script: $output"
    }
    return $output
}

proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Figures a bench printed as "name = value", each wanted one required
proc bench_figures {output wanted} {
    set figures [dict create]
    # ngspice's meas pads the name, as in "bw_amp      =  1.5e+08"
    foreach {-> name value} [regexp -all -inline -line {^(\w+) +=  ?(\S+)$} $output] {
        dict set figures $name $value
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            error "the bench printed no $name: $output"
        }
    }
    return $figures
}

# Equal to a part in a thousand
proc near {value expected} {
    expr {abs($value - $expected) < 1e-3 * abs($expected)}
}

proc within {value expected fraction} {
    expr {abs($value / $expected - 1) < $fraction}
}

# ngspice in the background on a deck written into a folder of its own,
# read by ngspice_output once it ends
proc start_ngspice {folder name text} {
    file mkdir $folder
    set deck [file join $folder $name.spice]
    set out [open $deck w]
    puts $out $text
    close $out
    open |[list ngspice -b $deck 2>@1]
}

proc ngspice_output {run} {
    set output [read $run]
    catch {close $run}
    return $output
}

proc run_ngspice {folder name text} {
    ngspice_output [start_ngspice $folder $name $text]
}

# Text written into the test file's scratch folder, its path returned
proc write_file {name text} {
    global scratch
    set path [file join $scratch $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Netlisted testbench from build/netlist
proc bench_deck {bench} {
    global root
    set path [file join $root build netlist $bench.spice]
    if {![file exists $path]} {
        error "no deck $path"
    }
    read_file $path
}

# Deck with a fake frontend, no kit models
proc swap_frontend {text fake} {
    if {![regexp -lineanchor {^\.control\s.*^\.endc} $text]} {
        error "the deck has no .control block"
    }
    if {![regexp -indices -lineanchor {^\.subckt frontend .*?^\.ends\M} $text range]} {
        error "the deck has no .subckt frontend block"
    }
    set text [string replace $text {*}$range [string trim $fake]]
    regsub -all -line {^\.lib .*$} $text "" text
    return $text
}

# ngspice's output of a netlisted testbench with a fake frontend
proc bench_output {bench name fake} {
    global root
    run_ngspice [file join $root build run ${bench}_$name] $name [swap_frontend [bench_deck $bench] $fake]
}

# Fake frontend from tests/cases
proc fake {case replacements} {
    global root
    string map $replacements [read_file [file join $root tests cases frontend_$case.spice]]
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $root tests cases]
set netlist [file join $root build netlist]

proc bench_deck {bench} {
    global netlist
    set path [file join $netlist $bench.spice]
    if {![file exists $path]} {
        error "no deck $path"
    }
    read_file $path
}

# Fake frontend from tests/cases
proc fake {case replacements} {
    global cases
    string map $replacements [read_file [file join $cases frontend_$case.spice]]
}

proc bench_output {bench name fake} {
    global root
    run_ngspice [file join $root build run frontend_benches_$name] $name [swap_frontend [bench_deck $bench] $fake]
}

proc run_bench {bench name fake wanted} {
    bench_figures [bench_output $bench $name $fake] $wanted
}

proc spice_number {word} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$} $word -> number suffix]} {
        return ""
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set scale [expr {$suffix eq "" ? 1 : [dict get $scales [string tolower $suffix]]}]
    expr {$number * $scale}
}

# Element lines outside subcircuits and control
proc deck_elements {text} {
    regsub -all {\n\+} $text " " text
    set elements {}
    set inside ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -- $first {
            .subckt - .control {set inside $first}
            .ends - .endc {set inside ""}
        }
        if {$inside ne "" || $first eq "" || [string index $first 0] in {* . ;}} {
            continue
        }
        lappend elements $words
    }
    return $elements
}

proc element_nodes {words} {
    set counts {r 2 c 2 l 2 v 2 i 2 d 2 b 2 f 2 h 2 e 4 g 4 m 4 q 3 j 3 s 4 w 2 t 4}
    set kind [string tolower [string index [lindex $words 0] 0]]
    set plain [lsearch -all -inline -not [lrange $words 1 end] *=*]
    if {[dict exists $counts $kind]} {
        return [lrange $plain 0 [dict get $counts $kind]-1]
    }
    if {$kind eq "x"} {
        return [lrange $plain 0 end-1]
    }
    return $plain
}

# Problems of the output load
proc load_problems {text} {
    set problems {}
    set loads 0
    foreach words [deck_elements $text] {
        set name [lindex $words 0]
        set nodes [element_nodes $words]
        if {[string tolower $name] eq "x1" || ("outp" ni $nodes && "outn" ni $nodes)} {
            continue
        }
        if {[string tolower [string index $name 0]] ne "r" || [lsort $nodes] ne {outn outp}} {
            lappend problems "$name touches outp or outn"
            continue
        }
        if {[incr loads] > 1} {
            lappend problems "$name is a second load"
            continue
        }
        set value [lindex $words 3]
        if {[spice_number $value] != 1e3} {
            lappend problems "$name holds $value, not 1k"
        }
        if {[regexp -nocase {^m=(.*)$} [lsearch -inline -nocase [lrange $words 4 end] m=*] -> multiplier] && $multiplier != 1} {
            lappend problems "$name has m=$multiplier"
        }
    }
    if {$loads == 0} {
        lappend problems "no 1k load across outp and outn"
    }
    return $problems
}

# BANDWIDTH AND PEAKING

test frontend-bench-1.1 {a single pole at 150 MHz reads as bw_amp, no peaking and a gain of 10} -body {
    set figures [run_bench tb_ac pole [fake pole {GAIN 10 POLE 150e6}] {gain_amp bw_amp peaking_amp}]
    puts "benches: one pole at 150 MHz reads [dict get $figures bw_amp] Hz and [dict get $figures peaking_amp] dB"
    list [within [dict get $figures bw_amp] 150e6 0.01] [expr {abs([dict get $figures peaking_amp]) < 0.01}] \
        [within [dict get $figures gain_amp] 10 0.01]
} -result {1 1 1}

# Second-order corner and peaking
proc second_order {frequency quality} {
    set inner [expr {1 - 1 / (2.0 * $quality ** 2)}]
    set bandwidth [expr {$frequency * sqrt($inner + sqrt($inner ** 2 + 1))}]
    set peaking [expr {$quality > sqrt(0.5) ? 20 * log10($quality / sqrt(1 - 1 / (4.0 * $quality ** 2))) : 0}]
    list $bandwidth $peaking
}

foreach {number quality} {2.1 2 2.2 0.9} {
    test frontend-bench-$number "a second-order section of Q $quality at 100 MHz reads its bandwidth and peaking" -body {
        set figures [run_bench tb_ac second_order_$quality [fake second_order [list QUALITY $quality FREQUENCY 100e6]] \
            {gain_amp bw_amp peaking_amp}]
        lassign [second_order 100e6 $quality] bandwidth peaking
        puts "benches: Q $quality reads [dict get $figures bw_amp] Hz and [dict get $figures peaking_amp] dB,\
            closed form [format %.6g $bandwidth] Hz and [format %.6g $peaking] dB"
        list [within [dict get $figures bw_amp] $bandwidth 0.01] [within [dict get $figures peaking_amp] $peaking 0.01] \
            [within [dict get $figures gain_amp] 10 0.01]
    } -result {1 1 1}
}

# GAIN SIGN AND MODE

test frontend-bench-3.1 {a positive gain prints positive gain_amp and gain_byp} -body {
    set figures [run_bench tb_ac positive [fake pole {GAIN 10 POLE 150e6}] {gain_amp gain_byp}]
    list [expr {[dict get $figures gain_amp] > 0}] [expr {[dict get $figures gain_byp] > 0}] \
        [within [dict get $figures gain_amp] 10 0.01] [within [dict get $figures gain_byp] 10 0.01]
} -result {1 1 1 1}

test frontend-bench-3.2 {an inverted output prints negative gain_amp and gain_byp} -body {
    set figures [run_bench tb_ac inverted [fake pole {GAIN -10 POLE 150e6}] {gain_amp gain_byp}]
    list [expr {[dict get $figures gain_amp] < 0}] [expr {[dict get $figures gain_byp] < 0}] \
        [within [dict get $figures gain_amp] -10 0.01] [within [dict get $figures gain_byp] -10 0.01]
} -result {1 1 1 1}

test frontend-bench-3.3 {gain_amp is read at mode 0 and gain_byp at mode = vdd} -body {
    set figures [run_bench tb_ac mode [fake mode {}] {gain_amp gain_byp}]
    list [within [dict get $figures gain_amp] 10 0.01] [within [dict get $figures gain_byp] 1 0.01]
} -result {1 1}

# NOISE

set noise_output [bench_output tb_noise resistor_noise [fake resistor_noise {}]]
set white_noise [expr {4 * 1.380649e-23 * 300.15 / 10e3}]

test frontend-bench-4.1 {the noise bench runs at 27 C} -body {
    lsort -unique [regexp -all -inline {TEMP = \S+} $noise_output]
} -result {{TEMP = 27.000000}}

test frontend-bench-4.2 {10 kohm across the inputs reads 4kT/R as in_density_10meg} -body {
    puts "benches: 10 kohm reads [dict get [bench_figures $noise_output {in_density_10meg in_rms}] in_density_10meg] A/rtHz\
        and [dict get [bench_figures $noise_output in_rms] in_rms] A, by hand [format %.6g [expr {sqrt($white_noise)}]]\
        and [format %.6g [expr {sqrt($white_noise * (1e8 - 1e3))}]]"
    within [dict get [bench_figures $noise_output in_density_10meg] in_density_10meg] [expr {sqrt($white_noise)}] 0.02
} -result 1

# The 10 kohm and C_s put a pole at 8 MHz inside the band
test frontend-bench-4.3 {10 kohm across the inputs reads 4kT/R from 1 kHz to 100 MHz as in_rms} -body {
    within [dict get [bench_figures $noise_output in_rms] in_rms] [expr {sqrt($white_noise * (1e8 - 1e3))}] 0.02
} -result 1

test frontend-bench-4.4 {a 10 kohm's noise current into a 1 ohm input reads 4kT/R as density and in_rms} -body {
    set figures [run_bench tb_noise injected_noise [fake injected_noise {}] {in_density_10meg in_rms}]
    list [within [dict get $figures in_density_10meg] [expr {sqrt($white_noise)}] 0.02] \
        [within [dict get $figures in_rms] [expr {sqrt($white_noise * (1e8 - 1e3))}] 0.02]
} -result {1 1}

# SUPPLY AND OUTPUTS

test frontend-bench-5.1 {1.8 kohm from vdd to vss reads a positive idd of vdd/R, iref fed apart} -body {
    set figures [run_bench tb_op drawing [fake supply {SUPPLY {Rsupply vdd vss 1.8k}}] idd]
    near [dict get $figures idd] [expr {1.8 / 1.8e3}]
} -result 1

test frontend-bench-5.2 {1 mA pushed into vdd reads a negative idd} -body {
    set figures [run_bench tb_op delivering [fake supply {SUPPLY {Isupply vss vdd 1m}}] idd]
    list [expr {[dict get $figures idd] < 0}] [near [dict get $figures idd] -1e-3]
} -result {1 1}

test frontend-bench-5.3 {outputs at 1.0 and 0.9 V through 500 ohm and 1.5 kohm into the 1k load} -body {
    set figures [run_bench tb_op outputs [fake outputs {}] {vocm iout_off}]
    set current [expr {(1.0 - 0.9) / (500 + 1e3 + 1.5e3)}]
    set outp [expr {1.0 - 500 * $current}]
    set outn [expr {0.9 + 1.5e3 * $current}]
    list [near [dict get $figures vocm] [expr {($outp + $outn) / 2}]] [near [dict get $figures iout_off] $current]
} -result {1 1}

# LOAD

test frontend-bench-6.1 {each deck has one 1k load across outp and outn and nothing else on them} -body {
    lmap bench {tb_ac tb_op tb_noise tb_thd} {load_problems [bench_deck $bench]}
} -result {{} {} {} {}}

test frontend-bench-6.2 {a source on an output fails the load check} -body {
    load_problems [string map {"Rload outp outn 1k m=1\n" "Rload outp outn 1k m=1\nVcm outp 0 0.9\n"} [bench_deck tb_ac]]
} -result {{Vcm touches outp or outn}}

test frontend-bench-6.3 {a second resistor on the outputs fails the load check} -body {
    list [load_problems [string map {"Rload outp outn 1k m=1\n" "Rload outp outn 1k m=1\nRextra outn outp 1k\n"} [bench_deck tb_ac]]] \
        [load_problems [string map {"Rload outp outn 1k m=1\n" "Rload outp outn 1k m=1\nRshunt outp 0 10k\n"} [bench_deck tb_op]]]
} -result {{{Rextra is a second load}} {{Rshunt touches outp or outn}}}

test frontend-bench-6.4 {a load of other value or multiplier, or none, fails the load check} -body {
    set text [bench_deck tb_noise]
    list [load_problems [string map {"Rload outp outn 1k m=1" "Rload outp outn 1k m=2"} $text]] \
        [load_problems [string map {"Rload outp outn 1k m=1" "Rload outp outn 2k m=1"} $text]] \
        [load_problems [string map {"Rload outp outn 1k m=1" ""} $text]]
} -result {{{Rload has m=2}} {{Rload holds 2k, not 1k}} {{no 1k load across outp and outn}}}

# DECKS

test frontend-bench-7.1 {a missing deck fails} -body {
    bench_output tb_nothing nothing [fake pole {GAIN 10 POLE 150e6}]
} -returnCodes error -match glob -result {no deck */build/netlist/tb_nothing.spice}

test frontend-bench-7.2 {a deck without its frontend block fails} -body {
    regsub -lineanchor {^\.subckt frontend .*?^\.ends\n} [bench_deck tb_ac] "" text
    swap_frontend $text [fake pole {GAIN 10 POLE 150e6}]
} -returnCodes error -result {the deck has no .subckt frontend block}

test frontend-bench-7.3 {a deck without its control block fails} -body {
    regsub -lineanchor {^\.control\n.*?^\.endc\n} [bench_deck tb_op] "" text
    swap_frontend $text [fake supply {SUPPLY {}}]
} -returnCodes error -result {the deck has no .control block}

test frontend-bench-7.4 {the swap keeps the deck's sources, load, parameters and control block} -body {
    set text [bench_deck tb_ac]
    set swapped [swap_frontend $text [fake pole {GAIN 10 POLE 150e6}]]
    regexp -lineanchor {^\.control\n.*?^\.endc\n} $text control
    list [expr {[string first $control $swapped] >= 0}] [regexp -line {^\.lib } $swapped] [regexp {sky130_fd_pr} $swapped] \
        [llength [lsearch -all -regexp [split $swapped \n] {^\.subckt }]] \
        [lmap line [split $swapped \n] {if {[regexp {^(x1|Vdd|Vreference|Iref|Vmode|Iin|Cs|Rload|\.param) } $line]} {set line} continue}]
} -result {1 0 0 1 {{x1 inp inn outp outn mode iref vdd 0 frontend} {Vdd vdd 0 {vdd}} {Vreference reference 0 {vdd}} {Iref reference iref {iref}} {Vmode mode 0 0} {Iin inn inp dc 0 ac 1} {Cs inp inn {cs} m=1} {Rload outp outn 1k m=1} {.param vdd=1.8 iref=10u cs=2p}}}

cleanupTests

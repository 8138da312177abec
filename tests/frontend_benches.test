source [file join [file dirname [file normalize [info script]]] common.tcl]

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

# Problems of the output load and of the injection sources
proc load_problems {text} {
    set problems {}
    set loads 0
    set injections [dict create]
    foreach words [deck_elements $text] {
        set name [lindex $words 0]
        set nodes [element_nodes $words]
        if {[string tolower $name] eq "x1" || ("outp" ni $nodes && "outn" ni $nodes)} {
            continue
        }
        if {[string tolower [string index $name 0]] eq "i" && [lindex $nodes 0] eq "0" && [lindex $nodes 1] in {outp outn}} {
            set output [lindex $nodes 1]
            if {[dict exists $injections $output]} {
                lappend problems "$name is a second source into $output"
            } else {
                dict set injections $output [list $name [lrange $words 3 end]]
            }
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
    lappend problems {*}[injection_problems $injections]
    return $problems
}

# None or one pulse from ground into each output, 0 at DC, both equal
proc injection_problems {injections} {
    if {[dict size $injections] == 0} {
        return {}
    }
    foreach output {outp outn} other {outn outp} {
        if {![dict exists $injections $output]} {
            return [list "no source into $output beside [lindex [dict get $injections $other] 0]"]
        }
    }
    set problems {}
    set pulses {}
    foreach output {outp outn} {
        lassign [dict get $injections $output] name words
        set value [string tolower [join $words]]
        if {![regexp {^(?:dc\s+(\S+)\s+)?pulse\s*\(([^)]*)\)$} $value -> dc arguments]} {
            lappend problems "$name holds $value, not a pulse"
            continue
        }
        set numbers [lmap word [regexp -all -inline {[^\s,]+} $arguments] {spice_number $word}]
        if {"" in $numbers || [llength $numbers] < 2} {
            lappend problems "$name holds $value, not a pulse"
            continue
        }
        # Both the dc value, which .op takes, and the pulse's first, where a transient starts
        foreach start [list [expr {$dc eq "" ? 0 : [spice_number $dc]}] [lindex $numbers 0]] {
            if {$start eq "" || $start != 0} {
                lappend problems "$name holds $value, not 0 at DC"
                break
            }
        }
        lappend pulses $name $numbers
    }
    if {[llength $pulses] == 4 && [lindex $pulses 1] ne [lindex $pulses 3]} {
        lappend problems "[lindex $pulses 0] and [lindex $pulses 2] step unequally"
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

test frontend-bench-6.1 {each deck has one 1k load across outp and outn and nothing else on them but the switch bench's steps} -body {
    lmap bench {tb_ac tb_op tb_noise tb_cs tb_thd tb_switch tb_servo} {load_problems [bench_deck $bench]}
} -result {{} {} {} {} {} {} {}}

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

test frontend-bench-6.5 {an injection source that is not 0 at DC fails the load check} -body {
    set text [bench_deck tb_switch]
    list [load_problems [string map {"Iinjectp 0 outp pulse(0 20u" "Iinjectp 0 outp pulse(1u 20u"} $text]] \
        [load_problems [string map {"Iinjectn 0 outn pulse(" "Iinjectn 0 outn dc 1u pulse("} $text]]
} -result {{{Iinjectp holds pulse(1u 20u 10n 100p 100p 1 2), not 0 at DC} {Iinjectp and Iinjectn step unequally}}\
    {{Iinjectn holds dc 1u pulse(0 20u 10n 100p 100p 1 2), not 0 at DC}}}

test frontend-bench-6.6 {unequal steps into the outputs fail the load check} -body {
    set text [bench_deck tb_switch]
    list [load_problems [string map {"Iinjectn 0 outn pulse(0 20u" "Iinjectn 0 outn pulse(0 10u"} $text]] \
        [load_problems [string map {"Iinjectp 0 outp pulse(0 20u 10n" "Iinjectp 0 outp pulse(0 20u 20n"} $text]]
} -result {{{Iinjectp and Iinjectn step unequally}} {{Iinjectp and Iinjectn step unequally}}}

test frontend-bench-6.7 {a third source, a lone one or one out of an output fails the load check} -body {
    set text [bench_deck tb_switch]
    set third "Iinjectn 0 outn pulse(0 20u 10n 100p 100p 1 2)\nIextra 0 outp pulse(0 20u 10n 100p 100p 1 2)"
    list [load_problems [string map [list "Iinjectn 0 outn pulse(0 20u 10n 100p 100p 1 2)" $third] $text]] \
        [load_problems [regsub -line {^Iinjectn .*$} $text ""]] \
        [load_problems [string map {"Iinjectn 0 outn" "Iinjectn outn 0"} $text]]
} -result {{{Iextra is a second source into outp}} {{no source into outn beside Iinjectp}}\
    {{Iinjectn touches outp or outn} {no source into outn beside Iinjectp}}}

test frontend-bench-6.8 {a voltage source on an output of the switch bench fails the load check} -body {
    load_problems [string map {"Rload outp outn 1k m=1\n" "Rload outp outn 1k m=1\nVcm outn 0 0.9\n"} [bench_deck tb_switch]]
} -result {{Vcm touches outp or outn}}

test frontend-bench-6.9 {an injection that is no pulse fails the load check} -body {
    load_problems [string map {"Iinjectp 0 outp pulse(0 20u 10n 100p 100p 1 2)" "Iinjectp 0 outp 0"} [bench_deck tb_switch]]
} -result {{Iinjectp holds 0, not a pulse}}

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

# SOURCE CAPACITANCE

test frontend-bench-8.1 {500 ohm across C_s halves the bandwidth from 1 to 2 pF and reads a change of 50%} -body {
    set figures [run_bench tb_cs input_resistor [fake input_resistor {RESISTANCE 500}] {bw_1p bw_2p bw_change_pct}]
    set pole [expr {1 / (2 * acos(-1) * 500 * 1e-12)}]
    list [within [dict get $figures bw_1p] $pole 0.01] [within [dict get $figures bw_2p] [expr {$pole / 2}] 0.01] \
        [within [dict get $figures bw_change_pct] 50 0.01]
} -result {1 1 1}

test frontend-bench-8.2 {a bandwidth that rises from 100 to 130 MHz reads a change of 30%} -body {
    set figures [run_bench tb_cs cs_rise [fake cs_pole {LOW 100e6 HIGH 130e6}] {bw_1p bw_2p bw_change_pct}]
    list [within [dict get $figures bw_1p] 100e6 0.01] [within [dict get $figures bw_2p] 130e6 0.01] \
        [within [dict get $figures bw_change_pct] 30 0.02]
} -result {1 1 1}

test frontend-bench-8.3 {a bandwidth that falls from 130 to 100 MHz reads a positive change of 23.1%} -body {
    set figures [run_bench tb_cs cs_fall [fake cs_pole {LOW 130e6 HIGH 100e6}] {bw_1p bw_2p bw_change_pct}]
    list [within [dict get $figures bw_1p] 130e6 0.01] [within [dict get $figures bw_2p] 100e6 0.01] \
        [within [dict get $figures bw_change_pct] [expr {100 * 30 / 130.0}] 0.02]
} -result {1 1 1}

test frontend-bench-8.4 {a bandwidth that does not move with C_s reads no change} -body {
    set figures [run_bench tb_cs cs_still [fake cs_pole {LOW 150e6 HIGH 150e6}] bw_change_pct]
    expr {abs([dict get $figures bw_change_pct]) < 0.2}
} -result 1

test frontend-bench-8.5 {a pole above the sweep prints no bandwidth and no change} -body {
    set output [bench_output tb_cs cs_beyond [fake cs_pole {LOW 20e9 HIGH 20e9}]]
    list [catch {bench_figures $output bw_1p}] [catch {bench_figures $output bw_change_pct}]
} -result {1 1}

cleanupTests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root sizing frontend.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build test sizing]
file mkdir $scratch

# An ngspice deck of tests/cases with its words replaced
proc run_case {name replacements} {
    global cases root
    set text [string map $replacements [read_file [file join $cases $name.spice]]]
    run_ngspice [file join $root build run sizing_$name] $name $text
}

# TABLES

set header "v-sweep vgs id_w gm_id ft gds_id cgg_w gmb_id"

test sizing-table-1.1 {a table of gmid.spice reads by column} -body {
    set path [write_file good.txt "$header\n0.5 0.5 1e-7 20 1e9 0.5 1e-15 4\n0.6 0.6 1e-6 15 2e9 0.4 1.1e-15 3\n"]
    set table [logrex::sizing::read_table $path]
    list [dict get $table vgs] [dict get $table gm_id]
} -result {{0.5 0.6} {20 15}}

test sizing-table-1.2 {a missing table fails} -body {
    logrex::sizing::read_table [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {logrex: sizing: no table *}

test sizing-table-1.3 {a table with a word for a number fails} -body {
    logrex::sizing::read_table [write_file word.txt "$header\n0.5 0.5 1e-7 20 1e9 0.5 1e-15 4\n0.6 0.6 nan? 15 2e9 0.4 1.1e-15 3\n"]
} -returnCodes error -match glob -result {*line 3 holds 'nan?', not a number}

test sizing-table-1.4 {a table with a short row fails} -body {
    logrex::sizing::read_table [write_file short.txt "$header\n0.5 0.5 1e-7 20 1e9 0.5 1e-15 4\n0.6 0.6 1e-6 15\n"]
} -returnCodes error -match glob -result {*line 3 has 4 fields, not 8}

test sizing-table-1.5 {a table without a column fails} -body {
    logrex::sizing::read_table [write_file column.txt "v-sweep vgs id_w gm_id ft gds_id cgg_w\n0.5 0.5 1e-7 20 1e9 0.5 1e-15\n0.6 0.6 1e-6 15 2e9 0.4 1.1e-15\n"]
} -returnCodes error -match glob -result {*has no column gmb_id}

test sizing-table-1.6 {a table of one row fails} -body {
    logrex::sizing::read_table [write_file one.txt "$header\n0.5 0.5 1e-7 20 1e9 0.5 1e-15 4\n"]
} -returnCodes error -match glob -result {*holds fewer than 2 rows}

test sizing-table-1.7 {an empty folder of tables fails} -body {
    file mkdir [file join $scratch empty]
    logrex::sizing::read_tables [file join $scratch empty]
} -returnCodes error -match glob -result {logrex: sizing: no table *nfet_tt_0.15.txt}

# DRAIN TABLES

set drain_header "v-sweep vgs vds id_w gm_id gmb_id"

# A drain table over two V_GS and two V_DS, the current rising tenfold
# from one V_GS to the next
proc drain_text {rows} {
    global drain_header
    set lines [list $drain_header]
    foreach row $rows {
        lappend lines "[lindex $row 0] $row"
    }
    return "[join $lines \n]\n"
}
set drain_rows {{0.5 0.1 1e-7 20 4} {0.5 0.2 1.1e-7 20 4} {0.6 0.1 1e-6 15 3} {0.6 0.2 1.1e-6 15 3}}

test sizing-drain-1.1 {a drain table reads as a grid and interpolates the current in its logarithm} -body {
    set table [logrex::sizing::read_drain_table [write_file drain.txt [drain_text $drain_rows]]]
    list [dict get $table vgs] [dict get $table vds] [format %.4g [logrex::sizing::drain_lookup $table id_w 0.55 0.1]] \
        [format %.4g [logrex::sizing::drain_lookup $table id_w 0.6 0.15]] [format %.4g [logrex::sizing::drain_lookup $table gm_id 0.55 0.2]]
} -result {{0.5 0.6} {0.1 0.2} 3.162e-07 1.049e-06 17.5}

test sizing-drain-1.2 {the V_GS for a density is found at a V_DS and on the diode} -body {
    set table [logrex::sizing::read_drain_table [write_file drain.txt [drain_text $drain_rows]]]
    list [format %.4f [logrex::sizing::drain_vgs $table 3.162278e-7 0.1]] [format %.4f [logrex::sizing::drain_vgs $table 1e-6 0.1]]
} -result {0.5500 0.6000}

test sizing-drain-1.3 {a missing drain table fails} -body {
    logrex::sizing::read_drain_table [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {logrex: sizing: no table *nothing.txt}

test sizing-drain-1.4 {a drain table without its V_DS column fails} -body {
    logrex::sizing::read_drain_table [write_file drain.txt "v-sweep vgs id_w gm_id gmb_id\n0.5 0.5 1e-7 20 4\n0.6 0.6 1e-6 15 3\n0.7 0.7 1e-5 10 2\n0.8 0.8 1e-4 5 1\n"]
} -returnCodes error -match glob -result {*has no column vds}

test sizing-drain-1.5 {a drain table with a word for a number fails} -body {
    logrex::sizing::read_drain_table [write_file drain.txt [drain_text {{0.5 0.1 1e-7 20 4} {0.5 0.2 x 20 4} {0.6 0.1 1e-6 15 3} {0.6 0.2 1.1e-6 15 3}}]]
} -returnCodes error -match glob -result {*line 3 holds 'x', not a number}

test sizing-drain-1.6 {a drain table missing a point of its grid fails} -body {
    logrex::sizing::read_drain_table [write_file drain.txt [drain_text {{0.5 0.1 1e-7 20 4} {0.5 0.2 1.1e-7 20 4} {0.6 0.1 1e-6 15 3} {0.7 0.2 1.1e-6 15 3}}]]
} -returnCodes error -match glob -result {*is no full grid: 4 rows over 3 V_GS and 2 V_DS}

test sizing-drain-1.7 {a drain table with a point twice fails} -body {
    logrex::sizing::read_drain_table [write_file drain.txt [drain_text {{0.5 0.1 1e-7 20 4} {0.5 0.1 1.1e-7 20 4} {0.6 0.2 1e-6 15 3} {0.6 0.2 1.1e-6 15 3}}]]
} -returnCodes error -match glob -result {*holds V_GS 0.5 and V_DS 0.1 twice}

test sizing-drain-1.8 {a V_DS outside the table fails} -body {
    set table [logrex::sizing::read_drain_table [write_file drain.txt [drain_text $drain_rows]]]
    logrex::sizing::drain_lookup $table id_w 0.55 0.25
} -returnCodes error -match glob -result {logrex: sizing: V_DS 0.25 lies outside 0.1 to 0.2 of *}

test sizing-drain-1.9 {a density outside the table fails} -body {
    set table [logrex::sizing::read_drain_table [write_file drain.txt [drain_text $drain_rows]]]
    logrex::sizing::drain_vgs $table 1e-5 0.1
} -returnCodes error -match glob -result {*a density of 1e-05 A/um lies outside 1e-07 to 1e-06 of *}

test sizing-drain-1.10 {an empty folder of drain tables fails} -body {
    set corner {name tt process tt temp 27}
    logrex::sizing::read_drain_tables [file join $scratch empty] [list $corner]
} -returnCodes error -match glob -result {logrex: sizing: no table *drain_nfet_tt_27_0.15.txt}

# INTERPOLATION

test sizing-interpolate-1.1 {rising points give the value between the right neighbours} -body {
    list [logrex::sizing::interpolate {1 2 4} {10 20 50} 3] [logrex::sizing::interpolate {1 2 4} {10 20 50} 1.5]
} -result {35.0 15.0}

test sizing-interpolate-1.2 {falling points give the same values} -body {
    list [logrex::sizing::interpolate {4 2 1} {50 20 10} 3] [logrex::sizing::interpolate {4 2 1} {50 20 10} 1.5]
} -result {35.0 15.0}

test sizing-interpolate-1.3 {the ends are reached exactly, in floating point} -body {
    list [logrex::sizing::interpolate {1 2 4} {10 20 50} 1] [logrex::sizing::interpolate {4 2 1} {50 20 10} 4]
} -result {10.0 50.0}

test sizing-interpolate-1.8 {whole numbers do not truncate} -body {
    logrex::sizing::interpolate {1 4} {10 20} 2
} -result 13.333333333333334

test sizing-interpolate-1.4 {a value outside the points fails} -body {
    logrex::sizing::interpolate {1 2 4} {10 20 50} 4.01
} -returnCodes error -result {logrex: sizing: 4.01 lies outside 1 to 4}

test sizing-interpolate-1.5 {points that turn back fail} -body {
    logrex::sizing::interpolate {1 3 2} {10 20 30} 1.5
} -returnCodes error -result {logrex: sizing: interpolation points are not monotonic at 2}

test sizing-interpolate-1.6 {points and values of unequal count fail} -body {
    logrex::sizing::interpolate {1 2 3} {10 20} 1.5
} -returnCodes error -match glob -result {*as many values}

test sizing-interpolate-1.7 {gm/Id is looked up above its last rise} -body {
    set table [dict create path t vgs {0.2 0.3 0.4 0.5 0.6} id_w {1 2 3 4 5} gm_id {20 18 19 12 8}]
    list [dict get [logrex::sizing::strong_side $table] vgs] [logrex::sizing::density_at $table 10]
} -result {{0.4 0.5 0.6} 4.5}

# BUDGET

test sizing-budget-1.1 {amplifier mode just over the limit fails} -body {
    dict get [logrex::sizing::budget_check {amplifier 1.8501e-3 bypass 1.2e-3} 1.85e-3] pass
} -result 0

test sizing-budget-1.2 {the same with the modes in the other order} -body {
    dict get [logrex::sizing::budget_check {bypass 1.2e-3 amplifier 1.8501e-3} 1.85e-3] pass
} -result 0

test sizing-budget-1.3 {bypass mode just over the limit fails, in both orders} -body {
    list [dict get [logrex::sizing::budget_check {amplifier 1.2e-3 bypass 1.8501e-3} 1.85e-3] mode] \
        [dict get [logrex::sizing::budget_check {bypass 1.8501e-3 amplifier 1.2e-3} 1.85e-3] pass]
} -result {bypass 0}

test sizing-budget-1.4 {both modes just under the limit pass, in both orders} -body {
    list [dict get [logrex::sizing::budget_check {amplifier 1.8499e-3 bypass 1.8498e-3} 1.85e-3] mode] \
        [dict get [logrex::sizing::budget_check {bypass 1.8498e-3 amplifier 1.8499e-3} 1.85e-3] mode] \
        [dict get [logrex::sizing::budget_check {bypass 1.8498e-3 amplifier 1.8499e-3} 1.85e-3] pass]
} -result {amplifier amplifier 1}

test sizing-budget-1.5 {a garbled total fails} -body {
    logrex::sizing::budget_check {amplifier 1.2e-3 bypass 1.2mA} 1.85e-3
} -returnCodes error -result {logrex: sizing: mode bypass has total '1.2mA'}

test sizing-budget-1.6 {no mode at all fails} -body {
    logrex::sizing::budget_check {} 1.85e-3
} -returnCodes error -result {logrex: sizing: no mode to check}

# NOISE

# One case written out: 300 K, 1 kHz to 100 MHz, C_T 4 pF, a common-gate
# device of 5 mS with gamma 1 and no flicker, one source of 4 mS with
# gamma 1.5 and 1/f flicker of 1e-12 V2 um2/Hz at 1 kHz over 60 um2,
# R1 of 10 kohm and an output source of 3 mS with gamma 1 behind a gain of 10.
test sizing-noise-1.1 {the noise expression matches a hand calculation} -body {
    set terms [dict create temperature 26.85 low 1e3 high 1e8 gain 10 capacitance 4e-12 \
        common_gate {5e-3 1 0 1 10} sources {{4e-3 1.5 1e-12 1 60}} resistors {10e3} \
        output {{3e-3 1 0 1 100}}]
    set result [logrex::sizing::noise $terms]
    set four_kt [expr {4 * 1.380649e-23 * 300}]
    set omega_c [expr {2 * acos(-1) * 4e-12}]
    set cg [expr {$four_kt / 5e-3 * $omega_c ** 2 * (1e24 - 1e9) / 3}]
    set sources [expr {$four_kt * 1.5 * 4e-3 * (1e8 - 1e3) + 16e-6 * 1e-12 / 60 * 1e3 * log(1e5)}]
    set resistors [expr {$four_kt / 10e3 * (1e8 - 1e3)}]
    set output [expr {$four_kt * 3e-3 * (1e8 - 1e3) / 100}]
    set total [expr {sqrt(($cg + $sources + $resistors + $output) / 2)}]
    list [within [dict get $result total] $total 1e-9] [within [dict get $result common_gate] [expr {sqrt($cg / 2)}] 1e-9] \
        [within [dict get $result sources] [expr {sqrt($sources / 2)}] 1e-9] [format %.1f [expr {$total * 1e9}]]
} -result {1 1 1 83.4}

test sizing-noise-1.2 {flicker of a slope other than 1/f integrates as a power} -body {
    expr {[logrex::sizing::power_integral 0.5 0 1e3 1e5] / (pow(1e3, 0.5) * (pow(1e5, 0.5) - pow(1e3, 0.5)) / 0.5)}
} -result 1.0

test sizing-noise-1.3 {a source that reaches the node with half its noise current counts a quarter} -body {
    set base [dict create temperature 26.85 low 1e3 high 1e8 gain 10 capacitance 4e-12 \
        common_gate {5e-3 1 0 1 10} resistors {} output {}]
    set whole [dict get [logrex::sizing::noise [dict merge $base {sources {{4e-3 1.5 1e-12 1 60}}}]] sources]
    set half [dict get [logrex::sizing::noise [dict merge $base {sources {{4e-3 1.5 1e-12 1 60 0.5}}}]] sources]
    format %.6f [expr {$half / $whole}]
} -result 0.500000

# SMALL CIRCUITS

test sizing-response-1.1 {one RC pole of 1 kohm and 1 pF} -body {
    set result [logrex::sizing::response {a} {{g a 0 1e-3} {c a 0 1e-12}} a a 1e-3]
    list [within [dict get $result bandwidth] [expr {1 / (2 * acos(-1) * 1e-9)}] 0.01] \
        [format %.4f [dict get $result gain]] [format %.3f [dict get $result peaking]]
} -result {1 1.0000 0.000}

# A gyrator with a node capacitance of C on each side: gain 1/g_m,
# f0 = g_m/(2 pi C) and Q = g_m/G, here Q = 2
test sizing-response-1.2 {a second-order section of Q 2} -body {
    set elements {{c a 0 1e-12} {c b 0 1e-12} {g a 0 0.5e-3} {gm 0 b a 0 1e-3} {gm a 0 b 0 1e-3}}
    set result [logrex::sizing::response {a b} $elements a b 1e-3]
    set f0 [expr {1e-3 / (2 * acos(-1) * 1e-12)}]
    set peak [expr {20 * log10(2 / sqrt(1 - 1 / 16.0))}]
    set inner [expr {1 - 1 / 8.0}]
    set corner [expr {$f0 * sqrt($inner + sqrt($inner ** 2 + 1))}]
    list [within [dict get $result bandwidth] $corner 0.01] [within [dict get $result peaking] $peak 0.01]
} -result {1 1}

test sizing-response-1.3 {a network with no pole below 10 GHz fails} -body {
    logrex::sizing::response {a} {{g a 0 1e-3}} a a 1e-3
} -returnCodes error -result {logrex: sizing: the response stays within 3 dB up to 10 GHz}

test sizing-response-1.4 {a node with no path to ground fails} -body {
    logrex::sizing::solve_ac {a b} {{g a 0 1e-3}} 1e6 a
} -returnCodes error -result {logrex: sizing: the network is singular at node b}

test sizing-pole-1.1 {a floating 2 pF between two 1/g_m resistors against g_m/(4 pi C_s)} -body {
    set output [run_case floating_pole {}]
    set pole [dict get [bench_figures $output pole] pole]
    puts "sizing: floating pole .ac $pole Hz"
    set formula [expr {4e-3 / (4 * acos(-1) * 2e-12)}]
    list [within $pole $formula 0.05] [within [logrex::sizing::input_pole 4e-3 2e-12 0] $formula 1e-12]
} -result {1 1}

# The bare pair at tt with the sizes file, ideal sinks and drains held
set tables [logrex::sizing::read_tables [file join $root build gmid]]
set sizes [logrex::sizing::read_sizes [file join $root sizing frontend_sizes.spice]]
set table [dict get $tables nfet_tt_0.15]
set width [expr {[dict get $sizes cg_fingers] * [dict get $sizes cg_w]}]
set bypass_bias 440e-6
set bypass_point [logrex::sizing::point $table $bypass_bias $width]
set eta [expr {[dict get $bypass_point gmb] / [dict get $bypass_point gm]}]
set gate [expr {[dict get $bypass_point vgs] + 0.3 * (1 + $eta)}]
set pair_output [run_case cg_pair [list LIBRARY [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
    SIZES [file join $root sizing frontend_sizes.spice] ISINK 300u VGATE $gate VDRAIN 0.7 BYPASS 440u AMPLITUDE 400u]]

test sizing-pole-1.2 {the bare pair's input pole against .ac within 10% at C_s 1 and 2 pF} -body {
    set figures [bench_figures $pair_output {pole_1p pole_2p}]
    set point [logrex::sizing::point $table 300e-6 $width]
    set gm [expr {[dict get $point gm] + [dict get $point gmb]}]
    set result {}
    foreach cs {1p 2p} capacitance {1e-12 2e-12} {
        set predicted [logrex::sizing::input_pole $gm $capacitance [dict get $point cgg]]
        puts "sizing: bare pair pole at $cs predicted [format %.4g $predicted] Hz, .ac [dict get $figures pole_$cs] Hz"
        lappend result [within $predicted [dict get $figures pole_$cs] 0.10]
    }
    set result
} -result {1 1}

test sizing-pole-1.3 {the pole scales with 2 C_s, not C_s} -body {
    set figures [bench_figures $pair_output {pole_1p pole_2p}]
    expr {[dict get $figures pole_1p] / [dict get $figures pole_2p] > 1.8}
} -result 1

# DISTORTION

test sizing-thd-1.1 {a sine with 1% of third harmonic reads 1%} -body {
    set samples {}
    for {set index 0} {$index < 200} {incr index} {
        set phase [expr {2 * acos(-1) * $index / 200}]
        lappend samples [expr {3 + sin($phase) + 0.01 * sin(3 * $phase)}]
    }
    format %.4f [logrex::sizing::thd $samples]
} -result 1.0000

test sizing-thd-1.2 {the crossing lies between the two amplitudes around 1%} -body {
    list [format %.6g [dict get [logrex::sizing::crossing {1 2 3 4} {apply {{a} {expr {$a * 0.4}}}}] value]] \
        [logrex::sizing::crossing {1 2 3} {apply {{a} {expr {2.0}}}}] \
        [logrex::sizing::crossing {1 2 3} {apply {{a} {expr {0.1}}}}]
} -result {2.5 {value 1 bound below} {value 3 bound above}}

test sizing-thd-1.3 {the amplifier-mode figure starts where the output device runs out} -body {
    list [expr {[logrex::sizing::amplifier_thd 300e-6 1 10 29e-6] < 1e-6}] \
        [expr {[logrex::sizing::amplifier_thd 300e-6 1 10 34e-6] > 1}]
} -result {1 1}

test sizing-thd-1.5 {the amplifier-mode figure starts where the stronger output device meets its ceiling} -body {
    list [expr {[logrex::sizing::amplifier_thd 300e-6 500e-6 10 19e-6] < 1e-6}] \
        [expr {[logrex::sizing::amplifier_thd 300e-6 500e-6 10 24e-6] > 1}]
} -result {1 1}

test sizing-thd-1.4 {the pair's bypass THD against an ngspice transient within 25%} -body {
    regexp {THD: ([0-9.eE+-]+) %} $pair_output -> simulated
    set model [dict merge [logrex::sizing::current_grid $table $width] [dict create cnode [dict get $bypass_point cgg] \
        cs 2e-12 isink $bypass_bias vin 0.3 eta $eta vcg $gate]]
    set predicted [logrex::sizing::bypass_thd $model 1 400e-6]
    puts "sizing: bare pair THD at 400 uA one way predicted [format %.3g $predicted]%, transient $simulated%"
    list [within $predicted $simulated 0.25] [expr {$simulated > 0.3}]
} -result {1 1}

# CHECKS OF MAKE SIZING

set limits [logrex::sizing::read_limits [file join $root signoff frontend.limits.toml]]
set ac {amplifier {gain 9.8 bandwidth 2e8 peaking 0.2} bypass {gain 0.99 bandwidth 4e8 peaking 0}}
set good [dict create name tt totals {amplifier 1.4e-3 bypass 0.9e-3} \
    ac [dict create 1p $ac 2p $ac] noise {total 1.1e-7} thd_input {value 5e-4 bound none} \
    thd_unipolar {value 3e-4 bound none} thd_amplifier {value 3e-5 bound none} bypass_bias 4e-4]

# A balance whose needs and loop sit well inside their ranges and whose
# devices all sit 100 mV into saturation
set mode {need 1e-6 sigma 5e-6 low -40e-6 high 100e-6 loop {current 45e-6 maximum 80e-6 below 10e-6 above 20e-6}}
set balance [dict create name tt amplifier $mode bypass $mode setpoint_sigma 4e-6 \
    saturation [concat {*}[lmap device $logrex::sizing::saturated {list $device 0.1}]]]

# The texts of the missed checks of one result and one balance with some
# figures changed
proc missed {changes {balance_changes {}}} {
    global limits good balance
    set result $good
    foreach {path value} $changes {
        dict set result {*}$path $value
    }
    set b $balance
    foreach {path value} $balance_changes {
        dict set b {*}$path $value
    }
    set texts {}
    foreach check [logrex::sizing::checks $limits [list $result] [list $b] tt] {
        lassign $check text pass
        if {!$pass} {
            lappend texts $text
        }
    }
    return $texts
}

test sizing-checks-1.1 {a result inside every row misses nothing} -body {
    missed {}
} -result {}

test sizing-checks-1.2 {figures on their limits pass} -body {
    missed {{totals amplifier} 1.85e-3 {ac 2p amplifier bandwidth} 100e6 {ac 1p amplifier peaking} 1.0
        {ac 1p amplifier gain} 11 {ac 2p amplifier gain} 9 {ac 1p bypass gain} 0.9 {noise total} 600e-9
        {thd_input value} 200e-6 {thd_unipolar value} 200e-6 {thd_amplifier value} 20e-6} \
        {{amplifier need} -24.999e-6 {bypass need} 84.999e-6 {amplifier loop below} 0 {bypass loop above} 0}
} -result {}

test sizing-checks-1.3 {each figure just past its limit is missed alone} -body {
    set counts {}
    foreach change {
        {{totals amplifier} 1.8501e-3} {{totals bypass} 1.8501e-3} {{ac 2p amplifier bandwidth} 99.9e6}
        {{ac 1p amplifier peaking} 1.01} {{ac 1p amplifier gain} 11.01} {{ac 2p amplifier gain} 8.99}
        {{ac 2p bypass gain} 0.899} {{noise total} 600.1e-9} {{thd_input value} 199.9e-6}
        {{thd_unipolar value} 199.9e-6} {{thd_amplifier value} 19.99e-6} {bypass_bias 200e-6}} {
        lappend counts [llength [missed $change]]
    }
    set counts
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test sizing-checks-1.4 {the supply check names the larger mode, in either order} -body {
    list [missed {totals {bypass 1.9e-3 amplifier 1.4e-3}}] [missed {totals {amplifier 1.4e-3 bypass 1.9e-3}}]
} -result {{{tt bypass mode, the larger, draws 1.90 mA, limit 1.85 mA}} {{tt bypass mode, the larger, draws 1.90 mA, limit 1.85 mA}}}

# TRIM AND LOOP RANGES

test sizing-range-1.1 {a need with three sigma just inside either end of its range passes} -body {
    lmap margins [list [logrex::sizing::need_margins -24.9e-6 5e-6 -40e-6 100e-6] [logrex::sizing::need_margins 84.9e-6 5e-6 -40e-6 100e-6]] {
        lmap margin $margins {format %.4g $margin}
    }
} -result {{1e-07 0.0001099} {0.0001099 1e-07}}

test sizing-range-1.2 {a need just past the low end and just past the high end each fail its check} -body {
    list [missed {} {{amplifier need} -25.1e-6}] [missed {} {{bypass need} 85.1e-6}]
} -result {{{amplifier trim need with three sigma inside its range at 1 corners, least margin -100.0 nA at tt, below}} {{bypass trim need with three sigma inside its range at 1 corners, least margin -100.0 nA at tt, above}}}

test sizing-range-1.3 {a loop just short of room above or below fails its check} -body {
    list [missed {} {{amplifier loop below} -1e-9}] [missed {} {{bypass loop above} -1e-9}]
} -result {{{amplifier common-mode loop room for the 20.0 µA step with three sigma at 1 corners, least -1.00 nA at tt, below}} {{bypass common-mode loop room for the 20.0 µA step with three sigma at 1 corners, least -1.00 nA at tt, above}}}

test sizing-range-1.4 {the worst corner is picked from unequal margins in either order} -body {
    set low [dict replace $balance name ss_hot]
    dict set low amplifier need -20e-6
    set checks [list [logrex::sizing::range_checks [list $balance $low]] [logrex::sizing::range_checks [list $low $balance]]]
    lmap pair $checks {lindex $pair 0 0}
} -result {{amplifier trim need with three sigma inside its range at 2 corners, least margin 5.00 µA at ss_hot, below} {amplifier trim need with three sigma inside its range at 2 corners, least margin 5.00 µA at ss_hot, below}}

test sizing-range-1.5 {worst picks the least of unequal values in both orders} -body {
    list [logrex::sizing::worst {{a 3} {b -1} {c 2}}] [logrex::sizing::worst {{c 2} {b -1} {a 3}}]
} -result {{b -1} {b -1}}

test sizing-range-1.6 {a garbled or empty entry list fails} -body {
    list [catch {logrex::sizing::worst {{a 3} {b 1uA}}} one] $one [catch {logrex::sizing::worst {}} two] $two
} -result {1 {logrex: sizing: b has '1uA', not a number} 1 {logrex: sizing: no entry to pick the worst from}}

test sizing-range-1.7 {a garbled need or an empty range fails} -body {
    list [catch {logrex::sizing::need_margins 1e-6 5uA -40e-6 100e-6} one] $one \
        [catch {logrex::sizing::need_margins 1e-6 5e-6 40e-6 40e-6} two] $two
} -result {1 {logrex: sizing: trim figure '5uA' is not a number} 1 {logrex: sizing: trim range 4e-05 to 4e-05 is empty}}

test sizing-range-1.8 {a balance missing its loop fails rather than passes} -body {
    logrex::sizing::range_checks [list [dict remove $balance bypass]]
} -returnCodes error -match glob -result {key "bypass" not known in dictionary}

# SATURATION MARGINS

# A square-law drain table, I_D/W = K/2 V_ov^2 (1 + lambda V_DS) once V_DS
# reaches V_ov = V_GS - V_T and K (V_ov V_DS - V_DS^2/2)(1 + lambda V_DS)
# below, so that gm/Id is 2 / V_ov in saturation and 1 / (V_ov - V_DS/2) in
# triode: its saturation voltage is V_ov
set square {k 1e-4 threshold 0.4 lambda 0.1}
proc square_law_table {} {
    global drain_header square
    dict with square {}
    set lines [list $drain_header]
    for {set row 0} {$row <= 75} {incr row} {
        set vgs [format %.2f [expr {0.45 + 0.01 * $row}]]
        set overdrive [expr {$vgs - $threshold}]
        for {set column 0} {$column <= 85} {incr column} {
            set vds [format %.2f [expr {0.1 + 0.02 * $column}]]
            if {$vds >= $overdrive} {
                set current [expr {$k / 2 * $overdrive ** 2 * (1 + $lambda * $vds)}]
                set gm_id [expr {2 / $overdrive}]
            } else {
                set current [expr {$k * ($overdrive * $vds - $vds ** 2 / 2) * (1 + $lambda * $vds)}]
                set gm_id [expr {1 / ($overdrive - $vds / 2)}]
            }
            lappend lines "$vgs $vgs $vds $current $gm_id [expr {0.2 * $gm_id}]"
        }
    }
    logrex::sizing::read_drain_table [write_file square.txt "[join $lines \n]\n"]
}
set square_table [square_law_table]

# Current of a saturated square-law device of a width at V_ov and V_DS
proc saturated_current {width overdrive vds} {
    global square
    dict with square {}
    expr {$width * $k / 2 * $overdrive ** 2 * (1 + $lambda * $vds)}
}

# Margin of a saturated square-law device carrying a current, closed form
proc square_margin {current width vds} {
    global square
    dict with square {}
    expr {$vds - max(0.1, sqrt(2 * $current / ($width * $k * (1 + $lambda * $vds))))}
}

test sizing-saturation-1.1 {the saturation voltage of a square-law table is V_ov, and no less than the first V_DS} -body {
    lmap vgs {0.7 0.9 0.55 0.45} {format %.4f [logrex::sizing::drain_saturation $square_table $vgs]}
} -result {0.3000 0.5000 0.1500 0.1000}

test sizing-saturation-1.2 {a device 5 mV over and 5 mV under its V_ov of 0.3 V} -body {
    set over [saturated_current 2 0.3 0.305]
    set under [expr {2 * [dict get $square k] * (0.3 * 0.295 - 0.295 ** 2 / 2) * (1 + [dict get $square lambda] * 0.295)}]
    lmap margin [list [logrex::sizing::drain_margin $square_table $over 2 0.305] \
        [logrex::sizing::drain_margin $square_table $under 2 0.295]] {format %.3f $margin}
} -result {0.005 -0.005}

test sizing-saturation-1.3 {a garbled current or a V_DS past the table fails} -body {
    list [catch {logrex::sizing::drain_margin $square_table 2uA 2 0.3} one] \
        [catch {logrex::sizing::drain_margin $square_table 1e-6 2 1.9} two] $two
} -result {1 1 {logrex: sizing: V_DS 1.9 lies outside 0.10 to 1.80 of *square.txt}} -match glob

# One half on square-law tables, every width 1 um but the sinks' 2 um in
# bypass, each device saturated at a V_ov of its own but the cm tail, 20 mV
# into triode
set square_sizes [dict create unit_n_w 1 unit_p_w 1 unit_cm_w 1 cg_w 1 out_w 1 sink_fingers 1 boost_fingers 1 \
    cg_fingers 1 xsource_fingers 1 load_fingers 1 out_fingers 1 source_fingers 1 tail_fingers 1 xbias_fingers 1 \
    obias_fingers 1 servo_fingers 1 servo_cm_fingers 1]
set square_drain [dict create nfet [dict create 0.15 $square_table 1 $square_table] \
    pfet [dict create 1 $square_table 0.5 $square_table]]
proc square_balance {amplifier_servo bypass_servo} {
    set a [dict create isink [saturated_current 1 0.2 0.3] vin 0.3 vx 0.7 ixsource [saturated_current 1 0.3 1.1] \
        iload [saturated_current 1 0.25 1.2] vg 0.6 ioutput [saturated_current 1 0.35 0.6] vy 0.4 \
        ifixed [saturated_current 1 0.3 0.8] isref [saturated_current 1 0.28 $amplifier_servo] vservo $amplifier_servo \
        trim [dict create leg [saturated_current 1 0.3 0.5] node 0.5] obias [dict create leg [saturated_current 1 0.3 0.55] node 0.55]]
    set y [dict create isink [saturated_current 1 0.2 0.25] iboost [saturated_current 1 0.2 0.25] vin 0.25 \
        ifixed [saturated_current 1 0.32 0.8] isref [saturated_current 1 0.28 $bypass_servo] vservo $bypass_servo \
        xbias [dict create leg [saturated_current 1 0.3 0.45] node 0.45] trim [dict create leg [saturated_current 1 0.3 0.6] node 0.6]]
    global square
    set itail [expr {[dict get $square k] * (0.22 * 0.2 - 0.2 ** 2 / 2) * (1 + [dict get $square lambda] * 0.2)}]
    dict create vocm 1.0 itail $itail vtail 0.2 amplifier $a bypass $y
}

test sizing-saturation-1.4 {each device's margin on square-law tables against its closed form, the lesser mode in either order} -body {
    set b [square_balance 0.7 0.5]
    set a [dict get $b amplifier]
    set y [dict get $b bypass]
    set expected [dict create \
        sink [square_margin [dict get $a isink] 1 0.3] \
        common_gate [square_margin [dict get $a isink] 1 0.4] \
        x_source [square_margin [dict get $a ixsource] 1 1.1] \
        gain_load [square_margin [dict get $a iload] 1 1.2] \
        output_device [square_margin [dict get $a ioutput] 1 0.6] \
        output_source [square_margin [dict get $y ifixed] 1 0.8] \
        cm_tail -0.02 \
        sink_in_bypass [square_margin [expr {2 * [dict get $y isink]}] 2 0.25] \
        xbias_leg [square_margin [dict get $y xbias leg] 1 0.45] \
        obias_leg [square_margin [dict get $a obias leg] 1 0.55] \
        servo_mirror [square_margin [dict get $y isref] 1 0.5] \
        servo_replica [square_margin [dict get $a isref] 1 1.1]]
    set swapped [logrex::sizing::saturation_margins $square_sizes $square_drain [square_balance 0.5 0.7] 1.8]
    set result {}
    dict for {device margin} [logrex::sizing::saturation_margins $square_sizes $square_drain $b 1.8] {
        puts "sizing: square-law $device margin [format %.5f $margin] V, closed form [format %.5f [dict get $expected $device]] V"
        lappend result [expr {abs($margin - [dict get $expected $device]) < 1e-4 \
            && abs([dict get $swapped $device] - [dict get $expected $device]) < 1e-4}]
    }
    list [dict keys $expected] $result
} -result {{sink common_gate x_source gain_load output_device output_source cm_tail sink_in_bypass xbias_leg obias_leg servo_mirror servo_replica} {1 1 1 1 1 1 1 1 1 1 1 1}}

test sizing-saturation-1.5 {a margin just under zero misses its check alone, just over passes} -body {
    list [missed {} {{saturation cm_tail} -1e-3}] [missed {} {{saturation servo_replica} 1e-3}]
} -result {{{tt cm_tail saturation margin -1.00 mV}} {}}

test sizing-saturation-1.6 {every device at every named corner has a check} -body {
    set other [dict replace $balance name ss_hot]
    set checks [logrex::sizing::saturation_checks {tt ss_hot} [list $balance $other]]
    list [llength $checks] [lindex $checks 12 0]
} -result {24 {ss_hot sink saturation margin 100 mV}}

test sizing-saturation-1.7 {a missing corner, a missing device or a garbled margin fails} -body {
    set lacking [dict remove [dict get $balance saturation] cm_tail]
    list [catch {logrex::sizing::saturation_checks {tt ss_hot} [list $balance]} one] $one \
        [catch {logrex::sizing::saturation_checks tt [list [dict replace $balance saturation $lacking]]} two] $two \
        [catch {missed {} {{saturation sink} 12mV}} three] $three
} -result {1 {logrex: sizing: no saturation margins at corner ss_hot} 1 {logrex: sizing: no saturation margin of cm_tail at tt} 1 {logrex: sizing: the saturation margin of sink at tt is '12mV', not a number}}

# PENDING SATURATION CHECKS

# The lines and verdict of the checks of one result and balances at tt and
# ss_hot, some figures changed as {corner path value} or {path value},
# under a pending case
proc pending_case {name {balance_changes {}} {changes {}}} {
    global limits good balance cases
    set result $good
    foreach {path value} $changes {
        dict set result {*}$path $value
    }
    set balances [dict create tt $balance ss_hot [dict replace $balance name ss_hot]]
    foreach {corner path value} $balance_changes {
        dict set balances $corner {*}$path $value
    }
    set keys [logrex::sizing::saturation_pending [file join $cases $name]]
    set checks [logrex::sizing::checks $limits [list $result] [dict values $balances] {tt ss_hot}]
    lassign [logrex::sizing::judge_checks $checks $keys] results lines failed
    list $lines $failed
}

test sizing-pending-1.1 {a missed saturation check under its pending row is open and passes} -body {
    pending_case sizing_pending_open.txt {ss_hot {saturation cm_tail} -12.3e-3}
} -result {{{sizing: OPEN ss_hot cm_tail saturation margin -12.3 mV} {sizing: 42 checks, 0 missed, 1 open}} 0}

test sizing-pending-1.2 {the same miss with no saturation row fails} -body {
    pending_case sizing_pending_none.txt {ss_hot {saturation cm_tail} -12.3e-3}
} -result {{{sizing: MISS ss_hot cm_tail saturation margin -12.3 mV} {sizing: 42 checks, 1 missed, 0 open}} 1}

test sizing-pending-1.3 {a row covers its own device and corner, not another} -body {
    pending_case sizing_pending_open.txt {ss_hot {saturation cm_tail} -12.3e-3 tt {saturation cm_tail} -1.9e-3 ss_hot {saturation sink} -1e-3}
} -result {{{sizing: MISS tt cm_tail saturation margin -1.90 mV} {sizing: MISS ss_hot sink saturation margin -1.00 mV} {sizing: OPEN ss_hot cm_tail saturation margin -12.3 mV} {sizing: 42 checks, 2 missed, 1 open}} 1}

test sizing-pending-1.4 {a pending row under which nothing misses fails as stale} -body {
    pending_case sizing_pending_stale.txt {ss_hot {saturation cm_tail} -12.3e-3}
} -result {{{sizing: OPEN ss_hot cm_tail saturation margin -12.3 mV} {sizing: nothing misses under the pending row logrex:sizing:saturation:sink:tt, and a row under which nothing fails must be removed} {sizing: 42 checks, 0 missed, 1 open}} 1}

test sizing-pending-1.5 {a glob row opens its device at both corners and passes} -body {
    pending_case sizing_pending_glob.txt {ss_hot {saturation cm_tail} -12.3e-3 tt {saturation cm_tail} -1.9e-3}
} -result {{{sizing: OPEN tt cm_tail saturation margin -1.90 mV} {sizing: OPEN ss_hot cm_tail saturation margin -12.3 mV} {sizing: 42 checks, 0 missed, 2 open}} 0}

test sizing-pending-1.6 {a glob row under which every check passes fails as stale} -body {
    pending_case sizing_pending_glob.txt {ss_hot {saturation cm_tail} 1e-3}
} -result {{{sizing: nothing misses under the pending row logrex:sizing:saturation:cm_tail:*, and a row under which nothing fails must be removed} {sizing: 42 checks, 0 missed, 0 open}} 1}

test sizing-pending-1.7 {a check of another kind is never opened, not even by logrex:sizing:saturation:*} -body {
    pending_case sizing_pending_all.txt {ss_hot {saturation cm_tail} -12.3e-3} {{ac 2p amplifier bandwidth} 99.9e6}
} -result {{{sizing: MISS tt C_s 2p bandwidth 99.9 MHz, limit 100 MHz} {sizing: OPEN ss_hot cm_tail saturation margin -12.3 mV} {sizing: 42 checks, 1 missed, 1 open}} 1}

test sizing-pending-1.8 {a missing pending file fails} -body {
    pending_case sizing_pending_nothing.txt
} -returnCodes error -match glob -result {logrex: sizing: the pending file *sizing_pending_nothing.txt is missing or unreadable}

test sizing-pending-1.9 {a key with no reason fails} -body {
    pending_case sizing_pending_garbled.txt
} -returnCodes error -match glob -result {logrex: sizing: line 2 of the pending file *sizing_pending_garbled.txt has a key with no reason: logrex:sizing:saturation:cm_tail:ss_hot}

test sizing-pending-1.10 {the report's state of each check is pass, MISS or open} -body {
    set checks {{"bandwidth 120 MHz" 1} {"bandwidth 90 MHz" 0} {"tt cm_tail saturation margin -1.90 mV" 0 cm_tail:tt}
        {"tt sink saturation margin -1.00 mV" 0 sink:tt} {"tt x_source saturation margin 100 mV" 1 x_source:tt}}
    lindex [logrex::sizing::judge_checks $checks {logrex:sizing:saturation:cm_tail:tt}] 0
} -result {{{bandwidth 120 MHz} pass} {{bandwidth 90 MHz} MISS} {{tt cm_tail saturation margin -1.90 mV} open} {{tt sink saturation margin -1.00 mV} MISS} {{tt x_source saturation margin 100 mV} pass}}

test sizing-pending-1.11 {only * is special in a saturation key} -body {
    set prefix $logrex::sizing::saturation_prefix
    lmap {key name} {
        logrex:sizing:saturation:cm_tail:fs_* cm_tail:fs_hot logrex:sizing:saturation:cm_tail:fs_* cm_tail:ss_hot
        logrex:sizing:saturation:*:tt sink:tt logrex:sizing:saturation:cm_tail:fs_??? cm_tail:fs_hot
        logrex:sizing:saturation:cm_tail:\[fs\]s_hot cm_tail:fs_hot logrex:sizing:saturation:cm_tail cm_tail:tt
    } {logrex::sizing::pending_covers $key $prefix $name}
} -result {1 0 1 0 0 0}

test sizing-pending-1.12 {the project's pending file reads, and its saturation keys are all logrex:sizing:saturation:} -body {
    set keys [logrex::sizing::saturation_pending [file join $root signoff pending]]
    llength [lsearch -all -inline -not $keys logrex:sizing:saturation:*]
} -result 0

# KIT AND LIMITS

test sizing-kit-1.1 {a high_po segment of 1.41 by 7 um at tt against the model's numbers} -body {
    set values [logrex::sizing::kit_values [file join $env(PDK_ROOT) sky130A] {res nominal cap nominal}]
    set hand [expr {325 * 7.247 / 1.409 * (1 + 0.514e-3 * -3 + 0.122e-5 * 9) + 345.8312 / 1.5648}]
    within [logrex::sizing::segment $values high_po 1.41 7 27] $hand 1e-3
} -result 1

test sizing-kit-1.2 {a MiM unit of 6 um} -body {
    set values [logrex::sizing::kit_values [file join $env(PDK_ROOT) sky130A] {res nominal cap nominal}]
    format %.4g [expr {[logrex::sizing::mim $values 6 6] * 1e15}]
} -result 75.65

test sizing-kit-1.3 {the high resistor corner raises high_po} -body {
    set kit [file join $env(PDK_ROOT) sky130A]
    set high [logrex::sizing::kit_values $kit {res high cap high}]
    set low [logrex::sizing::kit_values $kit {res low cap low}]
    list [dict get $high high_po_rs] [dict get $low high_po_rs]
} -result {370.0 277.0}

test sizing-kit-1.4 {a parameter the kit does not hold fails} -body {
    logrex::sizing::kit_param [write_file parameters.spice ".param sw_other = {1+corner_factor*2}\n"] sw_missing
} -returnCodes error -match glob -result {*holds no parameter sw_missing}

test sizing-limits-1.1 {the locked limits give the CI corners and the reserve} -body {
    set limits [logrex::sizing::read_limits [file join $root signoff frontend.limits.toml]]
    set corners {}
    foreach corner [dict get $limits corners] {
        lappend corners [dict get $corner name] [dict get $corner iref]
    }
    list $corners [logrex::sizing::spec $limits supply_reserve max]
} -result {{tt 10e-6 ss_hot 8.5e-6 ff_cold 11.8e-6} 1.85e-3}

test sizing-limits-1.2 {a garbled line in the limits fails} -body {
    logrex::sizing::read_limits [write_file limits.toml "\[\[spec\]\]\nname = \"noise\"\nmax 600e-9\n"]
} -returnCodes error -match glob -result {logrex: sizing: *limits.toml has an unparsed line: max 600e-9}

test sizing-limits-1.5 {a comment after a value is dropped and a # inside quotes is kept} -body {
    set limits [logrex::sizing::read_limits [write_file comment.toml \
        "\[\[spec\]\]\nname = \"noise\"  # the row\nabout = \"the # sign\"\nstretch = true # stretch\n"]]
    set entry [lindex [dict get $limits specs] 0]
    list [dict get $entry name] [dict get $entry about] [dict get $entry stretch]
} -result {noise {the # sign} true}

test sizing-limits-1.4 {a missing limits file fails} -body {
    logrex::sizing::read_limits [file join $scratch nothing.toml]
} -returnCodes error -match glob -result {logrex: sizing: no limits file *nothing.toml}

test sizing-limits-1.3 {a row the limits do not hold fails} -body {
    logrex::sizing::spec [logrex::sizing::read_limits [file join $root signoff frontend.limits.toml]] nokit_row max
} -returnCodes error -result {logrex: sizing: the limits hold no row nokit_row}

# SIZES FILE

set needed {
    unit_n_w unit_n_l unit_p_w unit_p_l unit_cm_w unit_cm_l bias_fingers pbias_fingers
    xbias_fingers obias_fingers sink_fingers boost_fingers xsource_fingers load_fingers
    source_fingers source_boost_fingers source_cm_fingers tail_fingers cmfb_fingers
    cg_bias_fingers cg_w cg_l cg_fingers cg_replica_w rb_w rb_l rb_segments gain_w
    gain_l gain_fingers out_w out_l out_fingers fb_w fb_l r2_segments r1_segments cc_w
    cc_l cm_w cm_l cm_fingers vref_w vref_l vref_low_segments vref_high_segments
    servo_fingers servo_cm_fingers trim_w trim_l trim_fingers out_trim_fingers servo_c_w
    servo_c_l servo_c_units switch_n_w switch_p_w switch_l
}

test sizing-sizes-1.1 {the sizes file names its generator and holds every parameter} -body {
    set path [file join $root sizing frontend_sizes.spice]
    set missing {}
    foreach name $needed {
        if {![dict exists $sizes $name]} {
            lappend missing $name
        }
    }
    list [string match "* generated by make sizing*" [lindex [split [read_file $path] \n] 0]] $missing
} -result {1 {}}

test sizing-sizes-1.2 {every finger count is a whole number and every pair's even} -body {
    set odd {}
    dict for {name value} $sizes {
        if {[string match *_fingers $name] && $value != int($value)} {
            lappend odd $name
        }
    }
    foreach name {cg_fingers gain_fingers bias_fingers} {
        if {int([dict get $sizes $name]) % 2} {
            lappend odd $name
        }
    }
    set odd
} -result {}

test sizing-sizes-1.3 {R1 is nine times R2 in the same segments} -body {
    expr {[dict get $sizes r1_segments] / [dict get $sizes r2_segments]}
} -result 9

test sizing-sizes-1.4 {a garbled sizes file fails} -body {
    logrex::sizing::read_sizes [write_file sizes.spice "* sizes\n.param cg_w=4 cg_l=0.15u\n"]
} -returnCodes error -match glob -result {logrex: sizing: *sizes.spice has an unparsed parameter: cg_l=0.15u}

test sizing-sizes-1.6 {a missing sizes file fails} -body {
    logrex::sizing::read_sizes [file join $scratch nothing.spice]
} -returnCodes error -match glob -result {logrex: sizing: no sizes file *nothing.spice}

test sizing-sizes-1.5 {make sizing regenerates the committed sizes file unchanged} -body {
    exec git -C $root status --porcelain -- sizing/frontend_sizes.spice
} -result {}

test sizing-report-1.1 {the report holds every section and no missed check} -body {
    set text [read_file [file join $root sizing report.md]]
    set found {}
    foreach section {"Sizes" "Supply current" "Bias and headroom" "Saturation margin at every corner" "Input pole and bandwidth" "Noise"
            "Largest input at 1% THD and dynamic range" "Common-mode loop and servo"
            "Trims and common-mode loop at every corner" "Mirrors at their drain voltages" "Planned faults" "Checks"} {
        lappend found [string match "*## $section*" $text]
    }
    list $found [string match "*MISS*" $text]
} -result {{1 1 1 1 1 1 1 1 1 1 1 1} 0}

# BIAS CHAIN AGAINST NGSPICE

# R1, R2 and R_b as series segments of the kit's res_high_po
proc chain {name top bottom segments w l} {
    set lines {}
    for {set index 1} {$index <= $segments} {incr index} {
        set from [expr {$index == 1 ? $top : "${name}_$index"}]
        set to [expr {$index == $segments ? $bottom : "${name}_[expr {$index + 1}]"}]
        lappend lines "X${name}$index $from $to 0 sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] l=$l"
    }
    join $lines \n
}

test sizing-bias-1.1 {one half's bias chain at tt agrees with the model, each current within 2% and the need within 2 uA} -body {
    dict with sizes {}
    set output [run_case bias_chain [list LIBRARY [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        SIZES [file join $root sizing frontend_sizes.spice] \
        R1_CHAIN [chain r1 r1_top y $r1_segments $fb_w $fb_l] R2_CHAIN [chain r2 y 0 $r2_segments $fb_w $fb_l] \
        RB_CHAIN [chain rb rb 0 $rb_segments $rb_w $rb_l]]]
    set deck [bench_figures $output {isink ixsource ioutput ir1 ifixed iocm iload trim centre xdiode odiode cmloop servo_error}]
    set limits [logrex::sizing::read_limits [file join $root signoff frontend.limits.toml]]
    set corner [lindex [dict get $limits corners] 0]
    set kit [file join $env(PDK_ROOT) sky130A]
    set drain [logrex::sizing::read_drain_tables [file join $root build drain] [list $corner]]
    set model [logrex::sizing::bias $sizes [dict get $drain tt] $corner [logrex::sizing::kit_values $kit {res nominal cap nominal}] \
        [logrex::sizing::kit_mismatch $kit]]
    set a [dict get $model amplifier]
    set result {}
    foreach name {isink ixsource ioutput ir1 ifixed iocm iload} {
        puts "sizing: bias chain $name model [format %.4g [dict get $a $name]] A, ngspice [dict get $deck $name] A"
        lappend result [within [dict get $a $name] [dict get $deck $name] 0.02]
    }

    # The deck's need is its trim's step from the centre through the same
    # ratio of source currents to diode currents as the model's
    set share [expr {[dict get $model r2] / ([dict get $model r1] + [dict get $model r2])}]
    set ratio [expr {[dict get $deck ixsource] / [dict get $deck xdiode] + $share * [dict get $deck ifixed] / [dict get $deck odiode] \
        * double($out_trim_fingers) / $trim_fingers}]
    set need [expr {$ratio * ([dict get $deck trim] - [dict get $deck centre])}]
    puts "sizing: bias chain need model [format %.4g [dict get $a need]] A, ngspice [format %.4g $need] A"
    lappend result [expr {abs([dict get $a need] - $need) < 2e-6}]
    lappend result [expr {abs([dict get $deck cmloop]) < 1e-8 && abs([dict get $deck servo_error]) < 1e-8}]
} -result {1 1 1 1 1 1 1 1 1}

# TRIM CENTRING

# design with its first sizes and each round of centring replaced by a
# list of states, the rounds beyond the list counting on
proc design_over {states} {
    set ::centring $states
    rename logrex::sizing::design_tt saved_design_tt
    rename logrex::sizing::centre_trims saved_centre_trims
    proc logrex::sizing::design_tt {tables kit} {
        set ::round 0
        lindex $::centring 0
    }
    proc logrex::sizing::centre_trims {sizes drain kit corners slopes} {
        incr ::round
        if {$::round < [llength $::centring]} {
            return [lindex $::centring $::round]
        }
        return "state $::round"
    }
    set status [catch {logrex::sizing::design {} {} {} {} {}} result]
    rename logrex::sizing::design_tt {}
    rename logrex::sizing::centre_trims {}
    rename saved_design_tt logrex::sizing::design_tt
    rename saved_centre_trims logrex::sizing::centre_trims
    list $status $result
}

test sizing-centre-1.1 {centring that settles returns the settled sizes} -body {
    design_over {a b c c}
} -result {0 c}

test sizing-centre-1.2 {centring that flips between two sizes returns the first of them, in both orders} -body {
    list [design_over {a b c b c}] [design_over {a c b c b}]
} -result {{0 b} {0 c}}

test sizing-centre-1.3 {centring that never returns to earlier sizes fails after 12 rounds} -body {
    design_over {a}
} -result {1 {logrex: sizing: the trims found no stable size in 12 rounds}}

cleanupTests

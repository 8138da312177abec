source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools wired.tcl]

set scratch [file join $root build test wired]
file delete -force $scratch
file mkdir $scratch
set kit [file join $env(PDK_ROOT) sky130A]
set kit_tech [file join $kit libs.tech magic sky130A.tech]
set fake_tech [file join $root tests cases wired.tech]
set fake_frontend [file join $root tests cases wired_frontend.spice]
set fake_limits [file join $root tests cases wired_limits.toml]
set table {
    {input {inp inn} met2 0.5 100 "pins to the pair"}
    {x {x_p x_n} met1 0.3 50 "drains to the gates"}
}

# The budget's error on a table, or "" when it takes it
proc budget_error {tech table} {
    if {[catch {logrex::sizing::wiring_budget $tech $table} message]} {
        return $message
    }
    return ""
}

proc fake_tech_with {old new} {
    global fake_tech
    set text [read_file $fake_tech]
    if {[string first $old $text] < 0} {
        error "the fake tech file has no $old"
    }
    write_file tech_[incr ::tech_count].tech [string map [list $old $new] $text]
}

# CAPACITANCE PER UM

# Kit's nominal style: met1 25.78 aF/um2, 40.57 aF/um of edge, 44 aF/um at
# 0.25 um; met2 17.5, 37.76, 50 at 0.3 um
test wired_met1_per_um "met1 at 0.3 um: 0.3 * 25.78 + 2 * 40.57 + 2 * 44 = 176.874 aF/um" -body {
    set per_um [logrex::sizing::wire_per_um [logrex::sizing::metal_capacitance $kit_tech 1] 0.3]
    puts "met1 at 0.3 um: [format %.4f [expr {$per_um * 1e18}]] aF/um, hand 176.874"
    near $per_um 176.874e-18
} -result 1 -output "met1 at 0.3 um: 176.8740 aF/um, hand 176.874\n"
test wired_met2_per_um "met2 at 0.5 um: 0.5 * 17.5 + 2 * 37.76 + 2 * 50 = 184.27 aF/um" -body {
    set per_um [logrex::sizing::wire_per_um [logrex::sizing::metal_capacitance $kit_tech 2] 0.5]
    puts "met2 at 0.5 um: [format %.4f [expr {$per_um * 1e18}]] aF/um, hand 184.27"
    near $per_um 184.27e-18
} -result 1 -output "met2 at 0.5 um: 184.2700 aF/um, hand 184.27\n"
test wired_kit_budget "the project's budget on the kit: input 80 um, cmfb 120 um of met2 at 0.3, servo 60 um of met1" -body {
    set budget [logrex::sizing::wiring_budget $kit_tech]
    list [near [dict get $budget inp] [expr {184.27e-18 * 80}]] [near [dict get $budget outn] [expr {184.27e-18 * 200}]] \
        [near [dict get $budget cmfb] [expr {(0.3 * 17.5 + 2 * 37.76 + 2 * 50) * 1e-18 * 120}]] \
        [near [dict get $budget servo] [expr {176.874e-18 * 60}]] [dict size $budget]
} -result {1 1 1 1 12}
test wired_fake_nominal "the fake tech file's variant () is read, not (hc)" -body {
    logrex::sizing::metal_capacitance $fake_tech 1
} -result {area 20 perimeter 30 sidewall 40 distance 0.2}
test wired_markdown "one markdown line a node under a header and its rule" -body {
    set lines [logrex::sizing::wiring_markdown $fake_tech $table]
    list [llength $lines] [lindex $lines 2]
} -result {4 {| input | inp, inn | met2 | 0.5 | 100 | 0.1550 | 15.50 | pins to the pair |}}

# TECHNOLOGY FILE

test wired_tech_missing "a missing technology file fails" -body {
    budget_error [file join $scratch none.tech] $table
} -match glob -result "logrex: wiring: no technology file *"
test wired_tech_line_missing "a line missing from the nominal variant fails, though (hc) has it" -body {
    budget_error [fake_tech_with " defaultperimeter   allm2 metal2 25\n" ""] $table
} -match glob -result "logrex: wiring: * has no defaultperimeter line of allm2 metal2"
test wired_tech_line_garbled "a value that is no number fails" -body {
    budget_error [fake_tech_with "defaultareacap     allm1 metal1 20" "defaultareacap     allm1 metal1 2O"] $table
} -match glob -result "logrex: wiring: * has a garbled line: defaultareacap *"
test wired_tech_sidewall_short "a sidewall line without its distance fails" -body {
    budget_error [fake_tech_with "allm2 metal2      50\t0.3" "allm2 metal2      50"] $table
} -match glob -result "logrex: wiring: * has a garbled line: defaultsidewall *"
test wired_tech_line_twice "two area lines of one metal in the nominal variant fail" -body {
    budget_error [fake_tech_with " defaultareacap     allm2 metal2 10\n" " defaultareacap     allm2 metal2 10\n defaultareacap     allm2 metal2 12\n"] $table
} -match glob -result "logrex: wiring: * has two defaultareacap lines of metal2 in one variant"
test wired_tech_metal_absent "a metal with no lines in the tech file fails" -body {
    budget_error $fake_tech {{input {inp inn} met3 0.5 100 "pins"}}
} -match glob -result "logrex: wiring: * has no defaultareacap line of allm3 metal3"

# BUDGET TABLE

test wired_rows_garbled "every garbled row of the budget fails" -body {
    set messages {}
    foreach row {
        {input {inp inn} met2 0.5 100}
        {input {inp inn} met2 wide 100 "pins"}
        {input {inp inn} met2 0.5 -100 "pins"}
        {input {inp inn} met2 0 100 "pins"}
        {input {inp inn} poly 0.5 100 "pins"}
        {input {} met2 0.5 100 "pins"}
        {input {inp x-n} met2 0.5 100 "pins"}
        {input {inp inn} met2 0.5 100 ""}
        "input \{inp inn met2 0.5 100 pins"
    } {
        lappend messages [string match "logrex: wiring: *" [budget_error $fake_tech [list $row]]]
    }
    set messages
} -result {1 1 1 1 1 1 1 1 1}
test wired_rows_twice "a net in two rows fails" -body {
    budget_error $fake_tech [concat $table {{again {x_p} met1 0.3 10 "again"}}]
} -result "logrex: wiring: the net x_p has two rows in the budget"

# WRITER

test wired_writer "one capacitor a net before .ends, 155 aF/um of met2 at 0.5 um and 146 of met1 at 0.3" -body {
    set out [file join $scratch frontend_wired.spice]
    logrex::wired::write $fake_frontend $out $fake_tech $table
    set text [read_file $out]
    set lines [split [string trim $text] \n]
    set capacitors [regexp -all -inline -line {^Cwire_(\w+) (\w+) vss (\S+)$} $text]
    set values {}
    foreach {-> name net value} $capacitors {
        lappend values $name $net [format %.4g [expr {$value * 1e15}]]
    }
    # Hand: met2 (0.5 * 10 + 2 * 25 + 2 * 50) aF/um * 100 um, met1 (0.3 * 20 + 2 * 30 + 2 * 40) aF/um * 50 um
    list [string match "* Generated by tools/wired.tcl*never signed off" [lindex $lines 0]] \
        [lindex $lines 1] [lindex $lines end] [string match "Cwire_x_n *" [lindex $lines end-1]] $values \
        [expr {[string first "+ vss vss sky130_fd_pr__nfet_01v8" $text] > 0}]
} -result {1 {.subckt frontend inp inn outp outn mode iref vdd vss} .ends 1 {inp inp 15.5 inn inn 15.5 x_p x_p 7.3 x_n x_n 7.3} 1}
test wired_writer_net_missing "a budget net that no device line names fails, even in a comment" -body {
    list [catch {logrex::wired::write $fake_frontend [file join $scratch spare.spice] $fake_tech {{spare spare met1 0.3 10 "none"}}} message] $message
} -result {1 {logrex: wired: the budget's net spare is not a net of the subcircuit}}
test wired_writer_continuation "a net named on a continuation line only counts" -body {
    logrex::wired::nets [logrex::wired::subcircuit ".subckt frontend a b\nXM1 a\n+ deep b x ad='a * late'\n.ends" case]
} -result {a deep b x}
test wired_writer_no_subcircuit "a netlist without .subckt frontend fails" -body {
    set path [write_file other.spice ".subckt other a b\nR1 a b 1k\n.ends\n"]
    list [catch {logrex::wired::write $path [file join $scratch other_wired.spice] $fake_tech $table} message] $message
} -match glob -result {1 {logrex: wired: * has no .subckt frontend block}}
test wired_writer_missing_netlist "a missing netlist fails" -body {
    catch {logrex::wired::write [file join $scratch none.spice] [file join $scratch none_wired.spice] $fake_tech $table}
} -result 1
test wired_writer_garbled_budget "a garbled budget writes nothing" -body {
    set out [file join $scratch garbled_wired.spice]
    list [catch {logrex::wired::write $fake_frontend $out $fake_tech {{input {inp inn} met2 0.5}}}] [file exists $out]
} -result {1 0}

# CORNERS AND DECKS

proc includes {header} {
    regexp -all -inline -line {^\.include (\S+)$} $header
}

test wired_header_ss_hot "ss_hot: ss, res and cap high, 125 C, every file in the kit" -body {
    set header [logrex::wired::header [logrex::wired::corner [file join $root signoff frontend.limits.toml] ss_hot] $kit]
    set files {}
    set present 1
    foreach {-> path} [includes $header] {
        lappend files [string range $path [string length [file join $kit libs.tech combined]]+1 end]
        set present [expr {$present && [file readable $path]}]
    }
    list $present $files [lindex [split $header \n] end]
} -result {1 {continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice continuous/parameters_cap_high.spice continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice corners/ss.spice corners/ss/specialized_cells.spice rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice} {.temp 125}}
test wired_header_kit_tt "tt's header holds the kit's .lib tt section, parameters and files in its order" -body {
    set combined [file join $kit libs.tech combined]
    regexp -lineanchor {^\.lib tt$(.*?)^\.endl} [read_file [file join $combined sky130.lib.spice]] -> section
    set expected {}
    foreach line [split $section \n] {
        if {[regexp {^\.include (\S+)} $line -> file]} {
            lappend expected ".include [file join $combined $file]"
        } elseif {[regexp {^\.param} $line]} {
            lappend expected [string tolower $line]
        }
    }
    set header [logrex::wired::header [logrex::wired::corner [file join $root signoff frontend.limits.toml] tt] $kit]
    expr {[lrange [split $header \n] 0 end-1] eq $expected}
} -result 1
test wired_header_nominal "a corner without res and cap is nominal" -body {
    set header [logrex::wired::header {name sf_cold process sf vdd 1.8 temp -40 iref 10e-6} $kit]
    lmap {-> path} [includes $header] {
        if {![regexp {_(nom|typical)} $path]} continue
        file tail $path
    }
} -result {parameters_res_nom.spice parameters_cap_nom.spice res_typical__cap_typical.spice res_typical__cap_typical__lin.spice}
test wired_header_unknown "a passive corner the kit lacks fails" -body {
    list [catch {logrex::wired::header {name odd process tt vdd 1.8 temp 27 iref 10e-6 res high} $kit} message] $message
} -match glob -result {1 {logrex: wired: corner odd needs *res_high__cap_typical.spice, which is missing}}
test wired_header_bad_value "a res value other than high or low fails" -body {
    list [catch {logrex::wired::header {name odd process tt vdd 1.8 temp 27 iref 10e-6 res top cap top} $kit} message] $message
} -result {1 {logrex: wired: corner odd has res = top}}
test wired_corner_missing "a corner that its file lacks fails" -body {
    list [catch {logrex::wired::corner [file join $root signoff frontend.limits.toml] sf_cold} message] $message
} -match glob -result {1 {logrex: wired: * has no corner sf_cold}}

set bench [read_file [file join $root tests cases wired_bench.spice]]
set corner {name ss_hot process ss vdd 1.7 temp 125 iref 8.5e-6}
test wired_deck "the header for .lib, the wired block for the frontend, the corner's vdd, iref and cs" -body {
    set deck [logrex::wired::deck $bench case HEADER ".subckt frontend a b\nCwire_a a b 1f\n.ends" $corner 1p]
    list [regexp -line {^\.lib} $deck] [regexp -line {^HEADER$} $deck] [regexp -line {^\.param .*$} $deck line] $line \
        [regexp {\.subckt frontend a b\nCwire_a a b 1f\n\.ends\n} $deck] [regexp {\*\.ipin} $deck] [regexp {\.control\nop\n\.endc} $deck]
} -result {0 1 1 {.param vdd=1.7 iref=8.5e-6 cs=1p servo_start=0} 1 0 1}
test wired_deck_cs "the deck's own cs" -body {
    logrex::wired::deck_cs $bench case
} -result 2p
test wired_deck_no_cs "a .param line without cs fails" -body {
    list [catch {logrex::wired::deck [string map {" cs=2p" ""} $bench] case H W $corner 1p} message] $message
} -result {1 {logrex: wired: case has 0 .param lines with vdd, iref and cs, not one}}
test wired_deck_no_library "a bench without its .lib line at tt fails" -body {
    list [catch {logrex::wired::deck [string map {" tt\n" " ss\n"} $bench] case H W $corner 1p} message] $message
} -result {1 {logrex: wired: case has 0 .lib lines at tt, not one}}
test wired_deck_no_frontend "a bench without its frontend block fails" -body {
    list [catch {logrex::wired::deck [string map {".subckt frontend" ".subckt other"} $bench] case H W $corner 1p} message] $message
} -result {1 {logrex: wired: case has no .subckt frontend block}}

# ROWS

set specs [logrex::wired::specs $fake_limits]
test wired_specs {the [[spec]] rows around [vars] and [[bench]] tables} -body {
    lmap spec $specs {dict get $spec name}
} -result {gain bandwidth_220 unbounded noise mode_switch}
test wired_specs_missing "a missing limits file fails" -body {
    catch {logrex::wired::specs [file join $scratch none.toml]}
} -result 1
test wired_specs_garbled {a garbled line in a [[spec]] block fails} -body {
    set path [write_file garbled.toml "\[\[spec\]\]\nname = \"gain\"\nmin 9\n"]
    list [catch {logrex::wired::specs $path} message] [string match "logrex: wired: *unparsed line: min 9" $message]
} -result {1 1}
test wired_row "a row's bench, quantity, bounds and stretch" -body {
    list [logrex::wired::row $specs gain case] [logrex::wired::row $specs bandwidth_220 case]
} -result {{name gain figure ac.gain_amp bench tb_ac quantity gain_amp stretch 0 min 9 max 11} {name bandwidth_220 figure ac.bw_amp bench tb_ac quantity bw_amp stretch 1 min 220e6}}
test wired_row_missing "a row that the file lacks fails" -body {
    list [catch {logrex::wired::row $specs peaking case} message] $message
} -result {1 {logrex: wired: case has 0 [[spec]] rows named peaking, not one}}
test wired_row_unbounded "a row with neither min nor max fails" -body {
    list [catch {logrex::wired::row $specs unbounded case} message] $message
} -result {1 {logrex: wired: row unbounded of case has neither min nor max}}
test wired_row_other_bench "a row on a bench that is not run fails" -body {
    list [catch {logrex::wired::row $specs noise case} message] $message
} -result {1 {logrex: wired: row noise of case is on noise.in_rms, which no wired bench prints}}
test wired_row_garbled_bound "a bound that is no number fails" -body {
    list [catch {logrex::wired::row [list {name odd figure ac.gain_amp min nine}] odd case} message] $message
} -result {1 {logrex: wired: row odd of case has min = nine}}

set gain {name gain figure ac.gain_amp bench tb_ac quantity gain_amp stretch 0 min 9 max 11}
set bandwidth {name bandwidth figure ac.bw_amp bench tb_ac quantity bw_amp stretch 0 min 100e6}
set switch {name mode_switch figure switch.settle_s bench tb_switch quantity settle_s stretch 0 max 1e-6}
set stretch {name bandwidth_220 figure ac.bw_amp bench tb_ac quantity bw_amp stretch 1 min 220e6}
test wired_judge_gain "just past and just inside each end of a two-sided row" -body {
    lmap value {8.99 9.01 10.99 11.01} {logrex::wired::judge $gain $value}
} -result {{{8.99 (9 to 11) MISSED} 1} {{9.01 (9 to 11) met} 0} {{10.99 (9 to 11) met} 0} {{11.01 (9 to 11) MISSED} 1}}
test wired_judge_min "just past and just inside a min" -body {
    lmap value {99.9e6 100.1e6} {logrex::wired::judge $bandwidth $value}
} -result {{{9.99e+07 (at least 100e6) MISSED} 1} {{1.001e+08 (at least 100e6) met} 0}}
test wired_judge_max "just past and just inside a max" -body {
    lmap value {1.001e-6 0.999e-6} {logrex::wired::judge $switch $value}
} -result {{{1.001e-06 (at most 1e-6) MISSED} 1} {{9.99e-07 (at most 1e-6) met} 0}}
test wired_judge_missing "a figure not printed or not a number fails" -body {
    lmap value {"" nan inf garbled} {lindex [logrex::wired::judge $gain $value] 1}
} -result {1 1 1 1}
test wired_judge_stretch "a stretch row is printed and never fails, but a missing figure still does" -body {
    lmap value {150e6 230e6 ""} {logrex::wired::judge $stretch $value}
} -result {{{1.5e+08 (at least 220e6, stretch) missed} 0} {{2.3e+08 (at least 220e6, stretch) met} 0} {{not printed (at least 220e6) MISSED} 1}}

test wired_check "one line a row, corner and cs, from made-up bench outputs" -body {
    set runs [list \
        [list tb_switch tt 2p "switch from mode 0 V: settles 1% in 4e-07 s\nsettle_s = 4.0E-07\n"] \
        [list tb_ac tt 2p "bw_amp              =  1.580268e+08\ngain_amp = 10.2\n"] \
        [list tb_ac tt 1p "bw_amp              =  9.9e+07\ngain_amp = 8.5\n"] \
        [list tb_switch ss_hot 2p "switch from mode 0 V: outside the 1% band at the end so settle_s is not printed\n"]]
    join [lmap result [logrex::wired::check [list $gain $bandwidth $switch] {tt ss_hot} $runs] {join $result " : "}] \n
} -result {wired gain tt 1p = 8.5 (9 to 11) MISSED : 1
wired gain tt 2p = 10.2 (9 to 11) met : 0
wired gain ss_hot = no run of tb_ac MISSED : 1
wired bandwidth tt 1p = 9.9e+07 (at least 100e6) MISSED : 1
wired bandwidth tt 2p = 1.58e+08 (at least 100e6) met : 0
wired bandwidth ss_hot = no run of tb_ac MISSED : 1
wired mode_switch tt = 4e-07 (at most 1e-6) met : 0
wired mode_switch ss_hot = not printed (at most 1e-6) MISSED : 1}
test wired_errors "error lines of an ngspice log, not its notes" -body {
    logrex::wired::errors "Note: No compatibility mode selected!\nError: unknown subckt: x1 a b nosuch\n    Simulation interrupted due to error!\ngain_amp = 1\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
} -result {{Error: unknown subckt: x1 a b nosuch} {    Simulation interrupted due to error!} {doAnalyses: TRAN:  Timestep too small; time = 1e-9}}

# PENDING

set overshoot {name cm_overshoot figure switch.cm_overshoot_pct bench tb_switch quantity cm_overshoot_pct stretch 0 max 20}
set excursion {name cm_excursion figure switch.cm_excursion_v bench tb_switch quantity cm_excursion_v stretch 0 max 0.3}
set switch_runs [list \
    [list tb_switch tt 2p "settle_s = 4.0E-07\ncm_overshoot_pct = 20.95\ncm_excursion_v = 0.12\n"] \
    [list tb_switch ss_hot 2p "settle_s = 5.0E-07\ncm_overshoot_pct = 6.4\ncm_excursion_v = 0.31\n"]]

# The lines and verdict of the switch rows under a pending case
proc pending_case {name {runs ""} {problems {}}} {
    global root switch overshoot excursion switch_runs
    if {$runs eq ""} {
        set runs $switch_runs
    }
    set keys [logrex::wired::pending [file join $root tests cases $name]]
    set measured [logrex::wired::measure [list $switch $overshoot $excursion] {tt ss_hot} $runs]
    lassign [logrex::wired::summary $measured $keys $problems] lines failed
    list [join $lines \n] $failed
}

test wired_pending_open "a missed row with its pending row is open and passes" -body {
    pending_case wired_pending_open.txt
} -result {{wired mode_switch tt = 4e-07 (at most 1e-6) met
wired mode_switch ss_hot = 5e-07 (at most 1e-6) met
wired cm_overshoot tt = 20.95 (at most 20) open
wired cm_overshoot ss_hot = 6.4 (at most 20) met
wired cm_excursion tt = 0.12 (at most 0.3) met
wired cm_excursion ss_hot = 0.31 (at most 0.3) open
wired: 6 rows, 0 missed, 2 open} 0}
test wired_pending_none "the same misses without their pending rows fail" -body {
    pending_case wired_pending_none.txt
} -result {{wired mode_switch tt = 4e-07 (at most 1e-6) met
wired mode_switch ss_hot = 5e-07 (at most 1e-6) met
wired cm_overshoot tt = 20.95 (at most 20) MISSED
wired cm_overshoot ss_hot = 6.4 (at most 20) met
wired cm_excursion tt = 0.12 (at most 0.3) met
wired cm_excursion ss_hot = 0.31 (at most 0.3) MISSED
wired: 6 rows, 2 missed, 0 open} 1}
test wired_pending_partial "a pending row covers its own row, not another's" -body {
    lassign [pending_case wired_pending_overshoot.txt] lines failed
    list [lsearch -all -inline -regexp [split $lines \n] {open$|MISSED$|^wired: }] $failed
} -result {{{wired cm_overshoot tt = 20.95 (at most 20) open} {wired cm_excursion ss_hot = 0.31 (at most 0.3) MISSED} {wired: 6 rows, 1 missed, 1 open}} 1}
test wired_pending_stale "a pending row whose row is met at every corner fails as stale" -body {
    lassign [pending_case wired_pending_stale.txt] lines failed
    list [lrange [split $lines \n] end-1 end] $failed
} -result {{{wired: nothing misses under the pending row logrex:wired:mode_switch, and a row under which nothing fails must be removed} {wired: 6 rows, 0 missed, 2 open}} 1}
test wired_pending_stale_glob "a glob pending row under which every row is met fails as stale" -body {
    set met [list [list tb_switch tt 2p "settle_s = 4.0E-07\ncm_overshoot_pct = 19.95\ncm_excursion_v = 0.12\n"] \
        [list tb_switch ss_hot 2p "settle_s = 5.0E-07\ncm_overshoot_pct = 6.4\ncm_excursion_v = 0.29\n"]]
    lassign [pending_case wired_pending_glob.txt $met] lines failed
    list [lrange [split $lines \n] end-1 end] $failed
} -result {{{wired: nothing misses under the pending row logrex:wired:cm_*, and a row under which nothing fails must be removed} {wired: 6 rows, 0 missed, 0 open}} 1}
test wired_pending_glob "logrex:wired:cm_* opens both common-mode rows and passes" -body {
    lassign [pending_case wired_pending_glob.txt] lines failed
    list [lsearch -all -inline [split $lines \n] {*open*}] $failed
} -result {{{wired cm_overshoot tt = 20.95 (at most 20) open} {wired cm_excursion ss_hot = 0.31 (at most 0.3) open} {wired: 6 rows, 0 missed, 2 open}} 0}
test wired_pending_covers "only * is special in a pending key" -body {
    lmap {key name} {
        logrex:wired:cm_* cm_overshoot logrex:wired:cm_* mode_switch logrex:wired:* gain
        logrex:wired:cm_? cm_a logrex:wired:cm_\[ab\] cm_a logrex:wired:cm cm_overshoot
    } {logrex::wired::covers $key $name}
} -result {1 0 1 0 0 0}
test wired_pending_absent "a figure not printed under an open row still fails" -body {
    set runs [list [lindex $switch_runs 0] [list tb_switch ss_hot 2p "settle_s = 5.0E-07\ncm_excursion_v = 0.31\n"]]
    lassign [pending_case wired_pending_open.txt $runs] lines failed
    list [lsearch -all -inline [split $lines \n] {*MISSED}] [lindex [split $lines \n] end] $failed
} -result {{{wired cm_overshoot ss_hot = not printed (at most 20) MISSED}} {wired: 6 rows, 1 missed, 2 open} 1}
test wired_pending_no_run "a bench not run under an open row still fails" -body {
    lassign [pending_case wired_pending_glob.txt [lrange $switch_runs 0 0]] lines failed
    list [lsearch -all -inline [split $lines \n] {*ss_hot*}] [lindex [split $lines \n] end] $failed
} -result {{{wired mode_switch ss_hot = no run of tb_switch MISSED} {wired cm_overshoot ss_hot = no run of tb_switch MISSED} {wired cm_excursion ss_hot = no run of tb_switch MISSED}} {wired: 6 rows, 3 missed, 1 open} 1}
test wired_pending_problem "a failed ngspice run fails though every miss is open" -body {
    lassign [pending_case wired_pending_open.txt "" {{tb_switch_tt_2p: ngspice failed: child process exited abnormally}}] lines failed
    list [lrange [split $lines \n] end-1 end] $failed
} -result {{{wired: tb_switch_tt_2p: ngspice failed: child process exited abnormally} {wired: 6 rows, 0 missed, 2 open}} 1}
test wired_pending_missing "a missing pending file fails" -body {
    pending_case wired_pending_nothing.txt
} -returnCodes error -match glob -result {logrex: wired: the pending file *wired_pending_nothing.txt is missing or unreadable}
test wired_pending_garbled "a key with no reason fails" -body {
    pending_case wired_pending_garbled.txt
} -returnCodes error -match glob -result {logrex: wired: line 2 of the pending file *wired_pending_garbled.txt has a key with no reason: logrex:wired:cm_overshoot}
test wired_pending_twice "a wired key on two rows fails" -body {
    pending_case wired_pending_twice.txt
} -returnCodes error -match glob -result {logrex: wired: the pending file *wired_pending_twice.txt has two rows keyed logrex:wired:cm_overshoot}
test wired_pending_project "the project's pending file reads, and its wired keys are all logrex:wired:" -body {
    set keys [logrex::wired::pending [file join $root signoff pending]]
    llength [lsearch -all -inline -not $keys logrex:wired:*]
} -result 0

# RUNNER

proc fake_run {name text} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set deck [file join $folder $name.spice]
    set out [open $deck w]
    puts $out $text
    close $out
    dict create bench tb_$name corner tt cs 2p folder $folder deck $deck problems {}
}

test wired_runner "runs in the background: figures of a good deck, problems of a broken one" -body {
    set good [fake_run good "good\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\nlet current = -i(V1)\necho current = \$&current\n.endc\n.end"]
    set broken [fake_run broken "broken\nV1 a 0 1\nX1 a b nosuch\n.control\nop\n.endc\n.end"]
    set result {}
    foreach run [logrex::wired::run_all [list $good $broken]] {
        dict set result [dict get $run bench] [list [logrex::wired::figures [dict get $run output]] \
            [expr {[llength [dict get $run problems]] > 0}] [file exists [file join [dict get $run folder] ngspice.log]]]
    }
    list [dict get $result tb_good] [dict get $result tb_broken]
} -result {{{current 0.001} 0 1} {{} 1 1}}

# One kit run: tb_ac at tt with and without the wires
test wired_kit_tt "the wired amplifier at tt keeps its gain and moves its bandwidth a little" -body {
    set tech $kit_tech
    set wired [logrex::wired::write [file join $root build netlist frontend.spice] [file join $scratch kit_wired.spice] $tech]
    set plain [logrex::wired::subcircuit [read_file [file join $root build netlist frontend.spice]] frontend]
    set corner [logrex::wired::corner [file join $root signoff frontend.limits.toml] tt]
    set header [logrex::wired::header $corner $kit]
    set text [bench_deck tb_ac]
    set runs {}
    foreach {name block} [list wired $wired plain $plain] {
        set run [fake_run kit_$name [logrex::wired::deck $text tb_ac $header $block $corner 2p]]
        lappend runs $run
    }
    set figures {}
    foreach run [logrex::wired::run_all $runs] {
        if {[llength [dict get $run problems]]} {
            error "[dict get $run bench]: [dict get $run problems]"
        }
        dict set figures [dict get $run bench] [bench_figures [dict get $run output] {gain_amp bw_amp peaking_amp}]
    }
    set gain_wired [dict get $figures tb_kit_wired gain_amp]
    set gain_plain [dict get $figures tb_kit_plain gain_amp]
    set bw_wired [dict get $figures tb_kit_wired bw_amp]
    set bw_plain [dict get $figures tb_kit_plain bw_amp]
    set peaking_wired [dict get $figures tb_kit_wired peaking_amp]
    set peaking_plain [dict get $figures tb_kit_plain peaking_amp]
    puts "tt, cs 2p: gain [format %.4g $gain_plain] plain, [format %.4g $gain_wired] wired; bandwidth [format %.4g $bw_plain] plain,\
        [format %.4g $bw_wired] wired; peaking [format %.3g $peaking_plain] dB plain, [format %.3g $peaking_wired] dB wired"
    # The compensation leaves no peaking at 2 pF with or without the wire,
    # which moves the bandwidth by about 1%
    list [within $gain_wired $gain_plain 1e-3] [within $bw_wired $bw_plain 0.1] [expr {abs($bw_wired / $bw_plain - 1) > 0.005}]
} -result {1 1 1} -match glob -output *

cleanupTests

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root tools stretch_rows.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build test stretch_rows]
file mkdir $scratch

# Problems of a case, its folder left out
proc stretch_case {report pending} {
    global cases
    set problems [logrex::stretch_rows [file join $cases $report] [file join $cases $pending] [file join $cases stretch_limits.toml]]
    string map [list $cases/ ""] $problems
}

proc stretch_command {report pending} {
    global cases root
    set status [catch {
        exec tclsh [file join $root tools stretch_rows.tcl] [file join $cases $report] [file join $cases $pending] \
            [file join $cases stretch_limits.toml] 2>@1
    } output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status [string map [list $cases/ ""] $output]
}

test stretch_limits "the rows with stretch = true, a comment after the value read" -body {
    logrex::stretch_limits [file join $cases stretch_limits.toml]
} -result {bandwidth_220 bw_change}
test stretch_missed_with_row "a missed row and the uncomputed goal with their pending rows agree" -body {
    stretch_case stretch_report_missed.json stretch_pending.txt
} -result {}
test stretch_missed_without_row "a missed row without its pending row is named" -body {
    stretch_case stretch_report_missed.json stretch_pending_goal.txt
} -result {{stretch_pending_goal.txt has no row logrex:stretch:frontend.bandwidth_220, and the stretch row bandwidth_220 was missed on the schematic}}
test stretch_met_with_row "a met row that still has its pending row is named" -body {
    stretch_case stretch_report_missed.json stretch_pending_met.txt
} -result {{stretch_pending_met.txt holds logrex:stretch:frontend.bw_change, and the stretch row bw_change was met on the schematic}}
test stretch_not_measured_without_row "a row not measured without its pending row is named" -body {
    stretch_case stretch_report_not_measured.json stretch_pending_goal.txt
} -result {{stretch_pending_goal.txt has no row logrex:stretch:frontend.bandwidth_220, and the stretch row bandwidth_220 was not measured}}
test stretch_goal_error_without_row "a goal in error is not met and needs its pending row" -body {
    stretch_case stretch_report_missed.json stretch_pending_none.txt
} -result {{stretch_pending_none.txt has no row logrex:stretch:frontend.bandwidth_220, and the stretch row bandwidth_220 was missed on the schematic} {stretch_pending_none.txt has no row logrex:stretch:frontend.dynamic_range, and the goal dynamic_range was not computed}}
test stretch_goal_met "a goal computed at 316.23 or more needs no pending row" -body {
    stretch_case stretch_report_goal_met.json stretch_pending_none.txt
} -result {}
test stretch_goal_met_with_row "a goal met that still has its pending row is named" -body {
    stretch_case stretch_report_goal_met.json stretch_pending_goal.txt
} -result {{stretch_pending_goal.txt holds logrex:stretch:frontend.dynamic_range, and the goal dynamic_range is 402.5, at least 316.23}}
test stretch_goal_low "a goal computed under 316.23 without its pending row is named" -body {
    stretch_case stretch_report_goal_low.json stretch_pending_none.txt
} -result {{stretch_pending_none.txt has no row logrex:stretch:frontend.dynamic_range, and the goal dynamic_range is 250.1, under 316.23}}
test stretch_goal_item "a goal item that passed with its value in its text is read" -body {
    stretch_case stretch_report_goal_item.json stretch_pending_none.txt
} -result {}
test stretch_orphan "a pending row of no stretch row is named" -body {
    stretch_case stretch_report_missed.json stretch_pending_orphan.txt
} -result {{stretch_pending_orphan.txt holds logrex:stretch:frontend.bandwidth_200, and stretch_limits.toml has no stretch row bandwidth_200}}
test stretch_unknown_note "a note in an unknown form fails" -body {
    stretch_case stretch_report_unknown_note.json stretch_pending.txt
} -returnCodes error -match glob -result {logrex: stretch_rows: *stretch_report_unknown_note.json: a note in an unknown form: stretch row bandwidth_220, measured: *}
test stretch_no_note "a stretch row with no note fails" -body {
    stretch_case stretch_report_no_note.json stretch_pending.txt
} -returnCodes error -match glob -result {logrex: stretch_rows: *stretch_report_no_note.json: no note on the stretch row bw_change}
test stretch_no_spec "a report without the spec check fails" -body {
    stretch_case stretch_report_no_spec.json stretch_pending.txt
} -returnCodes error -match glob -result {logrex: stretch_rows: the report *stretch_report_no_spec.json has no spec check with notes}
test stretch_missing_report "a missing report fails" -body {
    stretch_case stretch_report_nothing.json stretch_pending.txt
} -returnCodes error -match glob -result {logrex: stretch_rows: the report *stretch_report_nothing.json is missing}
test stretch_empty_report "an empty report fails" -body {
    stretch_case stretch_report_empty.json stretch_pending.txt
} -returnCodes error -match glob -result {logrex: stretch_rows: the report *stretch_report_empty.json is empty}
test stretch_garbled_report "a garbled report fails" -body {
    stretch_case stretch_report_garbled.json stretch_pending.txt
} -returnCodes error -match glob -result {logrex: stretch_rows: the report *stretch_report_garbled.json is not JSON: *}
test stretch_missing_pending "a missing pending file fails" -body {
    stretch_case stretch_report_missed.json stretch_pending_nothing.txt
} -returnCodes error -match glob -result {logrex: stretch_rows: the pending file *stretch_pending_nothing.txt is missing}
test stretch_missing_limits "a missing limits file fails" -body {
    logrex::stretch_rows [file join $cases stretch_report_missed.json] [file join $cases stretch_pending.txt] [file join $cases stretch_nothing.toml]
} -returnCodes error -match glob -result {logrex: stretch_rows: the limits file *stretch_nothing.toml: logrex: sizing: no limits file *}
test stretch_command_clean "the command exits 0 and prints nothing when all agree" -body {
    stretch_command stretch_report_missed.json stretch_pending.txt
} -result {0 {}}
test stretch_command_problem "the command prints each problem and exits 1" -body {
    stretch_command stretch_report_missed.json stretch_pending_met.txt
} -result {1 {logrex: stretch_rows: stretch_pending_met.txt holds logrex:stretch:frontend.bw_change, and the stretch row bw_change was met on the schematic}}
test stretch_command_error "the command prints an error and exits 1" -body {
    stretch_command stretch_report_garbled.json stretch_pending.txt
} -match glob -result {1 {logrex: stretch_rows: the report stretch_report_garbled.json is not JSON: *}}

# GOAL FROM THE SCHEMATIC'S FIGURES

test stretch_schematic_goal_met "the goal from the schematic's worst figures at 1202 needs no pending row" -body {
    list [stretch_case stretch_report_schematic_goal_met.json stretch_pending_none.txt] \
        [stretch_case stretch_report_schematic_goal_met.json stretch_pending_goal.txt]
} -match glob -result {{} {{stretch_pending_goal.txt holds logrex:stretch:frontend.dynamic_range, and the goal dynamic_range is 1202.0*, at least 316.23}}}

test stretch_schematic_goal_least "the smaller of the two bypass inputs counts, in either order" -body {
    list [stretch_case stretch_report_schematic_goal_bipolar_low.json stretch_pending_none.txt] \
        [stretch_case stretch_report_schematic_goal_unipolar_low.json stretch_pending_none.txt]
} -match glob -result {{{stretch_pending_none.txt has no row logrex:stretch:frontend.dynamic_range, and the goal dynamic_range is 176.7*, under 316.23}} {{stretch_pending_none.txt has no row logrex:stretch:frontend.dynamic_range, and the goal dynamic_range is 176.7*, under 316.23}}}

test stretch_schematic_goal_edge "a goal just over 316.23 is met and one just under is not" -body {
    list [stretch_case stretch_report_schematic_goal_just_over.json stretch_pending_none.txt] \
        [stretch_case stretch_report_schematic_goal_just_under.json stretch_pending_goal.txt] \
        [stretch_case stretch_report_schematic_goal_just_under.json stretch_pending_none.txt]
} -match glob -result {{} {} {{stretch_pending_none.txt has no row logrex:stretch:frontend.dynamic_range, and the goal dynamic_range is 316.2*, under 316.23}}}

test stretch_schematic_goal_missing "a missing schematic figure leaves the goal not computed" -body {
    stretch_case stretch_report_schematic_goal_no_noise.json stretch_pending_none.txt
} -result {{stretch_pending_none.txt has no row logrex:stretch:frontend.dynamic_range, and the goal dynamic_range was not computed}}

test stretch_schematic_goal_garbled "a schematic figure that is not a number fails" -body {
    stretch_case stretch_report_schematic_goal_garbled.json stretch_pending_none.txt
} -returnCodes error -result {logrex: stretch_rows: the figure spec.thd_input_unipolar.schematic is not a number: lots}

test stretch_schematic_goal_expression "a goal that is not arithmetic on spec figures fails" -body {
    set limits [write_file goal_expression.toml "\[\[goal\]\]\nfigure = \"dynamic_range\"\nvalue = \"exec(spec.noise)\"\n"]
    logrex::stretch_goal_schematic [dict create figures {spec.noise.schematic 1e-7}] $limits
} -returnCodes error -result {logrex: stretch_rows: the goal dynamic_range reads exec(spec.noise), which is not arithmetic on spec figures}

test stretch_schematic_goal_absent "limits without the goal fail" -body {
    set limits [write_file goal_absent.toml "\[\[spec\]\]\nname = \"noise\"\nfigure = \"noise.in_rms\"\n"]
    logrex::stretch_goal_schematic [dict create figures {spec.noise.schematic 1e-7}] $limits
} -returnCodes error -match glob -result {logrex: stretch_rows: *goal_absent.toml has no goal dynamic_range with a value}

# No constraint: make test runs signoff first, so a missing report fails here
test stretch_frontend "the front end's stretch rows and signoff/pending agree" -body {
    logrex::stretch_rows [file join $root build signoff frontend-schematic report.json] [file join $root signoff pending] \
        [file join $root signoff frontend.limits.toml]
} -result {}

cleanupTests

# flow report known answers

source [file join $root tools flow.tcl]
set cases [file join $root tests cases]

# A flow folder from fakes, its reports and its logs in folders of their own as the flow
# writes them; drc is a DRC database and its count file; an empty name leaves that report or
# log out. Returns {reports logs}.
proc flow_case {name finish route drc log} {
    global work cases
    set folder [file join $work flow_$name]
    file delete -force $folder
    set reports [file join $folder reports]
    set logs [file join $folder logs]
    file mkdir $reports $logs
    lassign $drc database count
    foreach {fake path} [list $finish [file join $reports 6_finish.rpt] \
            $route [file join $reports 5_route_drc.rpt] $database [file join $reports 6_drc.lyrdb] \
            $count [file join $reports 6_drc_count.rpt] $log [file join $logs 5_2_route.log]] {
        if {$fake ne ""} {
            file copy [file join $cases $fake] $path
        }
    }
    return [list $reports $logs]
}

# Check the figures of a flow folder against known answers.
proc flow_known {label folder want} {
    if {[catch {flow_figures {*}$folder} got]} {
        result $label 0 "(error: $got)"
        return
    }
    set good 1
    dict for {name value} $want {
        if {![dict exists $got $name] || abs([dict get $got $name] - $value) > 1e-9} {
            set good 0
        }
    }
    result $label $good "(got $got)"
}

# Check that a flow folder's figures fail with an error that names the trouble.
proc flow_refused {label folder pattern} {
    set code [catch {flow_figures {*}$folder} message]
    result "$label fails" [expr {$code == 1 && [string match $pattern $message]}] "(code $code: $message)"
}

# the typed DRC database with its count file: 5 findings, 3 violations and 2 density findings
# (the count files are typed in too: one number on a line, a format without room for a note)
set typed_drc {flow_drc_typed.xml flow_drc_count_5.rpt}

# setup 12.5 then 3.25 ns at slow beside 1.75 at fast: 3.25; hold 0.42 then 0.17 at fast
# beside 0.05 at slow: 0.17; three routing violations and two DRC findings (M1.b twice and
# Cnt.a make three), two density findings apart: 3 + 3 = 6
puts "  known slacks and violations"
flow_known "flow, setup 3.25 ns at slow, hold 0.17 ns at fast, 6 violations" \
    [flow_case known flow_finish.rpt flow_route_drc.rpt $typed_drc flow_route_drc.log] \
    {setup_slack_ns 3.25 hold_slack_ns 0.17 violations 6 route_violations 3 drc_violations 3 density 2}
flow_known "flow, the hold section first and each section's paths reversed" \
    [flow_case swapped flow_swapped.rpt flow_route_clean.rpt $typed_drc flow_route_clean.log] \
    {setup_slack_ns 3.25 hold_slack_ns 0.17 violations 3 route_violations 0}
flow_known "flow, negative slacks stay negative" \
    [flow_case negative flow_negative.rpt flow_route_clean.rpt $typed_drc flow_route_clean.log] \
    {setup_slack_ns -2.5 hold_slack_ns -0.03}

# detailed routing: the report's entries against the log's last count; the logs count 58
# first, so that the first, the least or the most of their counts would not agree
puts "  routing report against routing log"
flow_known "flow, a clean route: empty report, the log's last count 0 (after 58 and 1)" \
    [flow_case route_clean flow_finish.rpt flow_route_clean.rpt $typed_drc flow_route_clean.log] \
    {route_violations 0 drc_violations 3 violations 3}
flow_known "flow, 3 violations in the report, the log's last count 3 (after 58 and 2)" \
    [flow_case route_three flow_finish.rpt flow_route_drc.rpt $typed_drc flow_route_drc.log] \
    {route_violations 3 drc_violations 3 violations 6}
flow_refused "flow, an empty routing report where the log counts 3" \
    [flow_case route_empty flow_finish.rpt flow_route_clean.rpt $typed_drc flow_route_drc.log] \
    "*disagree*lists 0 violations*count*is 3"
flow_refused "flow, 3 violations in the report where the log counts 0" \
    [flow_case route_extra flow_finish.rpt flow_route_drc.rpt $typed_drc flow_route_clean.log] \
    "*disagree*lists 3 violations*count*is 0"
flow_refused "flow, a routing report cut to 2 of its 3 violations" \
    [flow_case route_two flow_finish.rpt flow_route_two.rpt $typed_drc flow_route_drc.log] \
    "*disagree*lists 2 violations*count*is 3"
flow_refused "flow, a routing report cut inside its last violation" \
    [flow_case route_cut flow_finish.rpt flow_route_cut.rpt $typed_drc flow_route_drc.log] \
    "*routing report cut*"
flow_refused "flow, a re-formatted routing report" \
    [flow_case route_reformatted flow_finish.rpt flow_route_reformatted.rpt $typed_drc \
        flow_route_drc.log] "*garbled routing report, line 2*"
flow_refused "flow, no routing log" \
    [flow_case route_no_log flow_finish.rpt flow_route_clean.rpt $typed_drc ""] \
    "*missing route log*5_2_route.log"
flow_refused "flow, a garbled count in the routing log" \
    [flow_case route_garbled_log flow_finish.rpt flow_route_drc.rpt $typed_drc \
        flow_route_garbled.log] "*garbled violation count '3O.'*"
flow_refused "flow, a routing log without a violation count" \
    [flow_case route_no_count flow_finish.rpt flow_route_clean.rpt $typed_drc \
        flow_route_no_count.log] "*no final violation count*"
flow_refused "flow, a routing log cut before detailed routing completed" \
    [flow_case route_cut_log flow_finish.rpt flow_route_drc.rpt $typed_drc \
        flow_route_cut.log] "*did not complete*"
flow_refused "flow, a final report in place of the routing log" \
    [flow_case route_wrong_log flow_finish.rpt flow_route_clean.rpt $typed_drc \
        flow_finish.rpt] "*no detailed_route command*"

# missing reports, a garbled slack, no fast hold path, a cut DRC database
puts "  missing and garbled reports"
flow_refused "flow, no final report" \
    [flow_case no_finish "" flow_route_drc.rpt $typed_drc flow_route_drc.log] \
    "*missing report*6_finish.rpt"
flow_refused "flow, no routing report" \
    [flow_case no_route flow_finish.rpt "" $typed_drc flow_route_drc.log] \
    "*missing report*5_route_drc.rpt"
flow_refused "flow, no DRC database" \
    [flow_case no_drc flow_finish.rpt flow_route_drc.rpt {"" flow_drc_count_5.rpt} \
        flow_route_drc.log] "*missing report*6_drc.lyrdb"
flow_refused "flow, a garbled slack" \
    [flow_case garbled flow_garbled.rpt flow_route_drc.rpt $typed_drc flow_route_drc.log] \
    "*garbled slack*3.2.5*"
flow_refused "flow, no hold path at the fast corner" \
    [flow_case no_fast flow_no_fast.rpt flow_route_drc.rpt $typed_drc flow_route_drc.log] \
    "*no min path at the fast corner*"
flow_refused "flow, a cut DRC database" \
    [flow_case cut_drc flow_finish.rpt flow_route_drc.rpt \
        {flow_drc_cut_typed.xml flow_drc_count_5.rpt} flow_route_drc.log] \
    "*garbled DRC report*6_drc.lyrdb"

# KLayout DRC: the database's findings, density findings and violations together, against
# the flow's own count of them, 6_drc_count.rpt; 3 violations beside 2 density findings, so
# that a swapped split, or a total doubled or halved, would not agree
puts "  DRC database against its count"
flow_known "flow, DRC: 5 findings in the database, its count 5" \
    [flow_case drc_five flow_finish.rpt flow_route_clean.rpt $typed_drc flow_route_clean.log] \
    {drc_violations 3 density 2 violations 3}
flow_known "flow, DRC: an empty database, its count 0" \
    [flow_case drc_zero flow_finish.rpt flow_route_drc.rpt \
        {flow_drc_empty_typed.xml flow_drc_count_0.rpt} flow_route_drc.log] \
    {drc_violations 0 density 0 route_violations 3 violations 3}
flow_refused "flow, DRC: an empty database where the count is 5" \
    [flow_case drc_empty flow_finish.rpt flow_route_clean.rpt \
        {flow_drc_empty_typed.xml flow_drc_count_5.rpt} flow_route_clean.log] \
    "DRC database and DRC count disagree: *6_drc.lyrdb holds 0 findings*6_drc_count.rpt is 5"
flow_refused "flow, DRC: 5 findings in the database where the count is 0" \
    [flow_case drc_extra flow_finish.rpt flow_route_clean.rpt \
        {flow_drc_typed.xml flow_drc_count_0.rpt} flow_route_clean.log] \
    "DRC database and DRC count disagree: *6_drc.lyrdb holds 5 findings*6_drc_count.rpt is 0"
flow_refused "flow, DRC: no count file" \
    [flow_case drc_no_count flow_finish.rpt flow_route_clean.rpt {flow_drc_typed.xml ""} \
        flow_route_clean.log] "missing DRC count *6_drc_count.rpt"
flow_refused "flow, DRC: a garbled count" \
    [flow_case drc_garbled_count flow_finish.rpt flow_route_clean.rpt \
        {flow_drc_typed.xml flow_drc_count_garbled.rpt} flow_route_clean.log] \
    "garbled DRC count '5O', in *6_drc_count.rpt"
flow_refused "flow, DRC: a count cut before its line end" \
    [flow_case drc_cut_count flow_finish.rpt flow_route_clean.rpt \
        {flow_drc_typed.xml flow_drc_count_cut.rpt} flow_route_clean.log] \
    "DRC count cut: its line has no end, in *6_drc_count.rpt"
flow_refused "flow, DRC: an empty count file (its grep failed)" \
    [flow_case drc_blank_count flow_finish.rpt flow_route_clean.rpt \
        {flow_drc_typed.xml flow_drc_count_blank.rpt} flow_route_clean.log] \
    "garbled DRC count '', in *6_drc_count.rpt"

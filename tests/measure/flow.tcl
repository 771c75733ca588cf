# flow report known answers

source [file join $root tools flow.tcl]
set cases [file join $root tests cases]

# A reports folder as the flow writes it, from fakes; an empty name leaves that report out.
proc flow_case {name finish route drc} {
    global work cases
    set folder [file join $work flow_$name]
    file delete -force $folder
    file mkdir $folder
    foreach {fake report} [list $finish 6_finish.rpt $route 5_route_drc.rpt $drc 6_drc.lyrdb] {
        if {$fake ne ""} {
            file copy [file join $cases $fake] [file join $folder $report]
        }
    }
    return $folder
}

# Check the figures of a folder against known answers.
proc flow_known {label folder want} {
    if {[catch {flow_figures $folder} got]} {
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

# Check that a folder's figures fail with an error that names the trouble.
proc flow_refused {label folder pattern} {
    set code [catch {flow_figures $folder} message]
    result "$label fails" [expr {$code == 1 && [string match $pattern $message]}] "(code $code: $message)"
}

# setup 12.5 then 3.25 ns at slow beside 1.75 at fast: 3.25; hold 0.42 then 0.17 at fast
# beside 0.05 at slow: 0.17; three routing violations and two DRC findings (M1.b twice and
# Cnt.a make three), two density findings apart: 3 + 3 = 6
puts "  known slacks and violations"
flow_known "flow, setup 3.25 ns at slow, hold 0.17 ns at fast, 6 violations" \
    [flow_case known flow_finish.rpt flow_route_drc.rpt flow_drc_typed.xml] \
    {setup_slack_ns 3.25 hold_slack_ns 0.17 violations 6 route_violations 3 drc_violations 3 density 2}
flow_known "flow, the hold section first and each section's paths reversed" \
    [flow_case swapped flow_swapped.rpt flow_route_clean.rpt flow_drc_typed.xml] \
    {setup_slack_ns 3.25 hold_slack_ns 0.17 violations 3 route_violations 0}
flow_known "flow, negative slacks stay negative" \
    [flow_case negative flow_negative.rpt flow_route_clean.rpt flow_drc_typed.xml] \
    {setup_slack_ns -2.5 hold_slack_ns -0.03}

# missing reports, a garbled slack, no fast hold path, a cut DRC database
puts "  missing and garbled reports"
flow_refused "flow, no final report" \
    [flow_case no_finish "" flow_route_drc.rpt flow_drc_typed.xml] "*missing report*6_finish.rpt"
flow_refused "flow, no routing report" \
    [flow_case no_route flow_finish.rpt "" flow_drc_typed.xml] "*missing report*5_route_drc.rpt"
flow_refused "flow, no DRC database" \
    [flow_case no_drc flow_finish.rpt flow_route_drc.rpt ""] "*missing report*6_drc.lyrdb"
flow_refused "flow, a garbled slack" \
    [flow_case garbled flow_garbled.rpt flow_route_drc.rpt flow_drc_typed.xml] "*garbled slack*3.2.5*"
flow_refused "flow, no hold path at the fast corner" \
    [flow_case no_fast flow_no_fast.rpt flow_route_drc.rpt flow_drc_typed.xml] "*no min path at the fast corner*"
flow_refused "flow, a cut DRC database" \
    [flow_case cut_drc flow_finish.rpt flow_route_drc.rpt flow_drc_cut_typed.xml] "*garbled DRC report*"

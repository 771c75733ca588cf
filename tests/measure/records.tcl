# crossings and mismatch record known answers

source [file join $root tools lib record.tcl]
source [file join $root tools lib mismatch.tcl]
set cases [file join $root tests cases]
set limits [read_text [file join $root signoff mitre_strap.limits.toml]]

# Check a computed number against its known answer.
proc near {label got want tolerance} {
    set good [expr {[string is double -strict $got] && abs($got - $want) <= $tolerance}]
    result "$label = $want" $good "(got $got)"
}

# Check that a script fails with an error that names the trouble.
proc fails {label script pattern} {
    set code [catch {uplevel 1 $script} message]
    result "$label fails" [expr {$code == 1 && [string match $pattern $message]}] "(code $code: $message)"
}

# run_logged: the command's exit code and its output in the log
puts "  running a command"
set runlog [file join $work records_run.log]
file mkdir $work
lassign [run_logged [list sh -c "echo twelve; exit 3"] $runlog] code seconds
near "exit code of a command that exits 3" $code 3 0
result "its output is in the log" [string match "twelve*" [read_text $runlog]] ""
lassign [run_logged [list sh -c "echo fine"] $runlog] code seconds
near "exit code of a command that passes" $code 0 0
lassign [run_logged [list /nonexistent/command] $runlog] code seconds
result "a missing command gives no exit 0" [expr {$code != 0}] "(got $code)"

# sigma: sample standard deviation, n - 1
puts "  statistics"
near "sigma of 1 2 3 4 5" [sigma {1 2 3 4 5}] 1.58114 1e-5
near "sigma of 2 4 4 4 5 5 7 9" [sigma {2 4 4 4 5 5 7 9}] 2.13809 1e-5
fails "sigma of one value" {sigma {1.5}} "*two values*"
fails "sigma of a garbled value" {sigma {1.5 abc 2}} "*not a number*"

# gap to the nearer bound, with the lower and then the upper bound nearer
near "gap of 1.5 in 1 .. 3 (lower nearer)" [nearer_gap 1.5 1.0 3.0] 0.5 1e-12
near "gap of 2.7 in 1 .. 3 (upper nearer)" [nearer_gap 2.7 1.0 3.0] 0.3 1e-12
near "gap of 3.2 in 1 .. 3 (outside)" [nearer_gap 3.2 1.0 3.0] -0.2 1e-12
fails "gap with swapped bounds" {nearer_gap 2.0 3.0 1.0} "*wrong order*"

# worst corner and largest sigma, in both orders
set worst [worst_gap {tt 1.5 ss 2.9} 1.0 3.0]
result "worst gap picks ss after tt" [expr {[lindex $worst 0] eq "ss" && abs([lindex $worst 2] - 0.1) < 1e-12}] "(got $worst)"
set worst [worst_gap {ss 2.9 tt 1.5} 1.0 3.0]
result "worst gap picks ss before tt" [expr {[lindex $worst 0] eq "ss"}] "(got $worst)"
set worst [worst_gap {tt 1.2 ss 2.5} 1.0 3.0]
result "worst gap picks tt by its lower bound" [expr {[lindex $worst 0] eq "tt" && abs([lindex $worst 2] - 0.2) < 1e-12}] "(got $worst)"
result "largest picks ff after tt" [expr {[lindex [largest {tt 0.1 ff 0.3}] 0] eq "ff"}]
result "largest picks ff before tt" [expr {[lindex [largest {ff 0.3 tt 0.1}] 0] eq "ff"}]
fails "largest of nothing" {largest {}} "*no values*"
near "margin of 1.0 over 0.2" [margin_sigma 1.0 0.2] 5.0 1e-12
fails "margin over a zero sigma" {margin_sigma 1.0 0} "*sigma*"
result "3 of 4 flags pass" [expr {[passing {1 1 0 1}] == 3}]
fails "a garbled flag" {passing {1 x}} "*neither*"

# CSV with quoted places
set fields [csv_fields {trip1_sigma,"tt, sigma of 30 samples",0.04,uA,schematic}]
result "CSV keeps a quoted comma" [expr {[llength $fields] == 5 && [lindex $fields 1] eq "tt, sigma of 30 samples"}] "(got $fields)"
fails "CSV with an open quote" {csv_fields {a,"b,c}} "*unclosed*"

# Lay out signoff's output folder from the case file, optionally damaged by a script.
proc mismatch_case {name {damage {}}} {
    global cases work
    set spec [file join $work records $name spec]
    file delete -force [file dirname $spec]
    file mkdir $spec
    file copy [file join $cases mismatch_values.csv] [file join $spec values.csv]
    foreach line [split [read_text [file join $cases mismatch_samples.txt]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set figures [lassign $line bench corner sample]
        set folder [file join $spec $bench ${corner}_sample_7000$sample]
        file mkdir $folder
        set log "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\n"
        foreach pair $figures {
            lassign [split $pair =] figure value
            append log "$figure = $value\n"
        }
        write_text [file join $folder run.log] $log
    }
    if {$damage ne ""} {
        apply [list spec $damage] $spec
    }
    return $spec
}

# whole summary on known samples at two corners
puts "  mismatch summary"
set spec [mismatch_case known]
if {[catch {mismatch_summary $spec {tt ss_cold} 3 $limits} summary]} {
    result "summary of known samples" 0 "($summary)"
} else {
    set trip1 [dict get $summary trips 1]
    near "trip1 sigma at tt" [dict get $trip1 sigma tt] 0.035 1e-6
    near "trip1 sigma at ss_cold" [dict get $trip1 sigma ss_cold] 0.07 1e-6
    result "trip1 worst corner is ss_cold (upper bound nearer)" [expr {[dict get $trip1 worst_corner] eq "ss_cold"}] "(got [dict get $trip1 worst_corner])"
    near "trip1 gap" [dict get $trip1 gap] 0.5493 1e-6
    near "trip1 margin over the larger sigma" [dict get $trip1 margin] 7.84714 1e-4
    near "trip1 least own-corner margin" [dict get $trip1 margin_each] 7.84714 1e-4
    set trip7 [dict get $summary trips 7]
    near "trip7 sigma at ss_cold" [dict get $trip7 sigma ss_cold] 1.52 1e-6
    near "trip7 margin" [dict get $trip7 margin] 2.19086 1e-4
    set res [dict get $summary res]
    near "offset sigma at ss_cold" [dict get $res corners ss_cold sigma] 2.0 1e-9
    near "systematic at ss_cold (worse VREF end)" [dict get $res corners ss_cold systematic] 2.0 1e-9
    near "RES window at tt" [dict get $res corners tt window] 4.0 1e-9
    near "RES window goal" [dict get $res goal window] 8.0 1e-9
    result "tdyn right at tt" [expr {[dict get $summary tdyn tt right] == 3}]
    result "tdyn wrong once at ss_cold" [expr {[dict get $summary tdyn ss_cold right] == 2}]
    near "tdyn slowest at ss_cold" [dict get $summary tdyn ss_cold slowest] 2.9 1e-9
    set record_misses [dict get $summary misses]
    result "misses name the wrong tdyn sample" [expr {[lsearch -glob $record_misses "trip_dynamic_mismatch at ss_cold*"] >= 0}] "($record_misses)"
    result "misses name trip7's margin" [expr {[lsearch -glob $record_misses "margin7_sigma*"] >= 0}] "($record_misses)"
    result "no void sample" [expr {[llength [dict get $summary void]] == 0}] "([dict get $summary void])"
    set md [mismatch_markdown $summary {tt ss_cold}]
    result "record shows trip1's margin" [string match "*| trip1 | 1.1921 .. 2.4743 | 0.035 | 0.07 |*| 7.85 |*" $md]
}

# a garbled figure, a missing figure, an error line and a missing sample all void a sample
foreach {name damage pattern} {
    garbled {write_text [file join $spec thresh tt_sample_70002 run.log] "trip1_ua = 1.7.5\n"} "thresh tt tt_sample_70002: trip1_ua is*"
    missing {write_text [file join $spec reg ss_cold_sample_70001 run.log] "err_abs_mv = 0.5\n"} "reg ss_cold ss_cold_sample_70001: no offset_mv"
    error {write_text [file join $spec tdyn tt_sample_70003 run.log] "Error: no such vector\ntdyn_ok = 1\ndecide_us = 1\n"} "tdyn tt tt_sample_70003: ngspice*"
    absent {file delete -force [file join $spec tdyn tt_sample_70001]} "tdyn tt: 1 of 3 samples have no run folder"
} {
    set spec [mismatch_case $name $damage]
    if {[catch {mismatch_summary $spec {tt ss_cold} 3 $limits} summary]} {
        result "$name sample voided" 0 "(error: $summary)"
        continue
    }
    set void [dict get $summary void]
    result "$name sample voided" [expr {[lsearch -glob $void $pattern] >= 0 && [lsearch -glob [dict get $summary misses] "void: *"] >= 0}] "($void)"
}

# no values or too few good samples cannot give figures
set spec [mismatch_case novalues {file delete [file join $spec values.csv]}]
fails "summary without values.csv" {mismatch_summary $spec {tt ss_cold} 3 $limits} "*cannot read*"
set spec [mismatch_case nocorner]
fails "summary at a corner with no runs" {mismatch_summary $spec {tt ff_hot} 3 $limits} "*ff_hot*"
set spec [mismatch_case garbledcsv {write_text [file join $spec values.csv] "row,where,value,unit,netlist\ntrip1,tt,abc,uA,schematic\n"}]
fails "summary with a garbled value" {mismatch_summary $spec {tt ss_cold} 3 $limits} "*not a number*"

# crossings: a row that names its corners runs at those alone
puts "  crossings rows with their own corners"
set named [row_corners "\[\[spec\]\]\nname = \"convert\"\ncorners = \[\"ss_hot_3v0\", \"ff_hot_wcs\"\]\n\[\[spec\]\]\nname = \"trip1\"\n"]
result "convert runs at ff_hot_wcs" [row_applies $named convert ff_hot_wcs]
result "convert does not run at tt_cold" [expr {![row_applies $named convert tt_cold]}]
result "trip1, which names no corner, runs at tt_cold" [row_applies $named trip1 tt_cold]
result "a row naming no corner in its list is refused" [catch {row_corners "\[\[spec\]\]\nname = \"x\"\ncorners = \[\]\n"}]

# crossings: signoff's verdict lines, and rows equal to the sign-off's own
puts "  crossings rows"
set verdicts [row_verdicts [read_text [file join $cases crossings_verdicts.log]]]
result "verdicts read" [expr {[dict size $verdicts] == 3}] "(got [dict keys $verdicts])"
result "a met row holds" [verdict_met [lindex [dict get $verdicts loop_pm] 0]]
result "a missed row fails" [expr {![verdict_met [lindex [dict get $verdicts trip1] 0]]}]
result "an unmeasured row fails" [expr {![verdict_met [lindex [dict get $verdicts startup_rails] 0]]}]
fails "verdicts of an empty log" {row_verdicts ""} "*no row verdicts*"
set sources [list $limits [read_text [file join $root signoff mitre_strap.toml]]]
set project [read_text [file join $root signoff mitre_strap.toml]]
set crossings [read_text [file join $root crossings crossings.toml]]
set problems [config_problems $crossings $limits $project]
result "crossings rows, netlists and options are the sign-off's own" [expr {[llength $problems] == 0}] "($problems)"
set problems [config_problems [string map {reltol=1e-4 reltol=1e-3} $crossings] $limits $project]
result "other simulator options are refused" [expr {[lsearch -glob $problems {\[spice\]*}] >= 0}] "($problems)"
set problems [config_problems [string map {"\[\[cell\]\]\nname = \"sense_core\"\nlayout = \"build/gds/sense_core.gds\"\n" ""} $crossings] $limits $project]
result "a drawn block missing here is refused" [expr {[lsearch -glob $problems {the \[\[cell\]\]*}] >= 0}] "($problems)"
set problems [rows_unchanged [read_text [file join $cases crossings_eased.toml]] $sources]
foreach want {"trip1: max is 2.5*" "loop_pm: min is -*" "sense_error: figure is*" "res_ripple: no such row*"} {
    result "an eased or unknown row is refused ([lindex $want 0])" [expr {[lsearch -glob $problems $want] >= 0}] "($problems)"
}

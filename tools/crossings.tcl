#!/usr/bin/env tclsh
# crossings record

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools lib record.tcl]
cd $root

set config crossings/crossings.toml
set record doc/crossings.md
set jobs 2
set only {}
foreach {option value} $argv {
    switch -- $option {
        -j { set jobs $value }
        --record { set record $value }
        --corners { set only [split $value ,] }
        default {
            puts stderr "crossings: unknown option '$option' (use -j CORES, --corners A,B, --record FILE)"
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "crossings: -j takes a number of cores, not '$jobs'"
    exit 2
}

# which bench stands for which block
set blocks {
    bias       {startup "every bench biases through it; startup takes it from ENH low to on"}
    reg_ota    {startup "soft start from EN, RES window and settling; stab for the regulation loop"}
    sense_core {sense "replica ratio from 1.1 to 48 uA; stab for the sense loop; startup for the rails of X, GC and ISR"}
    sense_div  {sense "the 2:1 divider inside the sensed ratio"}
    idac       {thresh "the seven threshold codes against the sensed current"}
    icmp       {thresh "static trips; tdyn for the decision STEP clocks of a 5 % fast CLK after each DAC step down"}
    ls_up      {tdyn "DAC bits stepped at VDDL; startup for ENA to ENH"}
    ls_dn      {tdyn "CMPL read at VDDL"}
}

# check the configuration against the specification and the project
if {[catch {
    set text [read_text $config]
    set limits [read_text signoff/mitre_strap.limits.toml]
    set project [read_text signoff/mitre_strap.toml]
} message]} {
    puts stderr "crossings: $message"
    exit 2
}
set problems [config_problems $text $limits $project]
if {[llength $problems]} {
    puts stderr "crossings: $config does not hold the sign-off's own rows:"
    foreach problem $problems { puts stderr "  $problem" }
    exit 2
}
set corners [toml_tables $text corner]
if {[llength $only]} {
    set corners [lmap corner $corners {expr {[dict get $corner name] in $only ? $corner : [continue]}}]
    if {[llength $corners] != [llength $only]} {
        puts stderr "crossings: no such corner among [join $only {, }]"
        exit 2
    }
}
set benches {}
foreach bench [toml_tables $text bench] {
    lappend benches [dict get $bench name]
}
# A row with corners runs at those alone; signoff's --corner would override them, so a bench
# runs at a corner only where one of its rows applies.
set rows {}
set units [dict create]
foreach row [toml_tables $text spec] {
    lappend rows [dict get $row name] [lindex [split [dict get $row figure] .] 0]
    dict set units [dict get $row name] [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
}
set only_at [row_corners $text]
proc applies {row corner} {
    global only_at
    row_applies $only_at $row $corner
}
if {[auto_execok signoff] eq ""} {
    puts stderr "crossings: no signoff command on PATH"
    exit 2
}
set pending [pending_keys signoff/pending]

# run the benches one corner at a time, so each verdict is the corner's own
set started [clock seconds]
set results [dict create]
foreach corner $corners {
    set name [dict get $corner name]
    set out [file join build crossings $name]
    set log [file join build crossings $name.log]
    file mkdir [file join build crossings]
    set here {}
    foreach {row bench} $rows {
        if {[applies $row $name] && $bench ni $here} { lappend here $bench }
    }
    set here [lmap bench $benches {expr {$bench in $here ? $bench : [continue]}}]
    set command [list signoff sim $config {*}$here --corner $name --samples 0 -j $jobs --out $out]
    puts "crossings: $name ([join $here {, }])"
    lassign [run_logged $command $log] exit seconds
    set text [expr {[file exists $log] ? [read_text $log] : ""}]
    if {[catch {row_verdicts $text} verdicts]} {
        set verdicts [dict create]
    }

    # figures printed beside the rows
    set beside [dict create]
    foreach line [split $text \n] {
        foreach figure {ready_us decide_us} {
            if {[regexp "\[ ,\]$figure=(\[-0-9.eE+\]+)" $line -> value]} {
                if {![dict exists $beside $figure] || $value > [dict get $beside $figure]} {
                    dict set beside $figure $value
                }
            }
        }
    }
    dict set results $name [dict create exit $exit seconds $seconds verdicts $verdicts beside $beside log $log]
    set missed 0
    set counted 0
    foreach {row bench} $rows {
        if {![applies $row $name]} continue
        incr counted
        if {![dict exists $verdicts $row] || ![verdict_met [lindex [dict get $verdicts $row] 0]]} {
            incr missed
        }
    }
    puts "crossings: $name done in $seconds s, exit $exit, [expr {$counted - $missed}] of $counted rows met"
}
set elapsed [expr {[clock seconds] - $started}]

# collect the failures and their open items
set failures {}
foreach corner $corners {
    set name [dict get $corner name]
    set result [dict get $results $name]
    foreach {row bench} $rows {
        if {![applies $row $name]} continue
        set verdicts [dict get $result verdicts]
        if {[dict exists $verdicts $row]} {
            lassign [dict get $verdicts $row] status detail
            if {[verdict_met $status]} continue
        } else {
            set status "no verdict"
            set detail "signoff exit [dict get $result exit]; see [dict get $result log]"
        }
        set key crossing_${name}_$bench
        lappend failures [list $name $row $status $detail $key [expr {$key in $pending}]]
    }
}

# write the record
set date [clock format $started -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set md "# Crossings\n\n"
append md "Generated by `make crossings` (`tclsh tools/crossings.tcl $argv`) on $date; do not edit.\n"
append md "Each corner is one `signoff sim $config BENCHES --corner CORNER --samples 0 -j $jobs`, with the\n"
append md "benches of the rows that run there ([join $benches {, }]; a row that names its corners runs at those alone),\n"
append md "the sense core extracted from its drawn layout (Magic, capacitance only) and every other\n"
append md "block schematic (leaf cells from cells/, junction areas and the kit's cparasitic wire loads).\n"
append md "The whole run took [format %.1f [expr {$elapsed / 60.0}]] min of wall time on $jobs cores.\n\n"
append md "The corners below cross the specification's ranges (VDD 3.0 to 3.6 V, VDDL 1.08 to 1.32 V,\n"
append md "-40 to 105 C) beyond the sign-off's tt, ss_cold and ff_hot, and most rows run with VREF at\n"
append md "1.386 V and at 1.414 V (a row's points are in crossings/crossings.toml). Each row is the specification's bound or a project row of the sign-off,\n"
append md "unchanged; the verdict in each cell is the one that signoff printed for that corner.\n\n"
append md "| corner | process | VDD (V) | VDDL (V) | temp (C) | res, cap |\n|---|---|---|---|---|---|\n"
foreach corner $corners {
    set passives [expr {[dict exists $corner res] ? "[dict get $corner res], [dict get $corner cap]" : "typ"}]
    regexp {vddl\s*=\s*([0-9.]+)} [dict get $corner params] -> vddl
    append md "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | $vddl | [dict get $corner temp] | $passives |\n"
}
append md "\n| block | bench | what the bench shows of it |\n|---|---|---|\n"
dict for {block use} $blocks {
    append md "| $block | [lindex $use 0] | [lindex $use 1] |\n"
}
append md "\n## Results\n\nThe worst value of each row at each corner; a miss is in bold.\n\n"
append md "| row | unit | [join [lmap corner $corners {dict get $corner name}] { | }] |\n"
append md "|---|---|[string repeat ---| [llength $corners]]\n"
foreach {row bench} $rows {
    set cells {}
    foreach corner $corners {
        set verdicts [dict get $results [dict get $corner name] verdicts]
        if {![applies $row [dict get $corner name]]} {
            lappend cells "not run"
            continue
        }
        if {![dict exists $verdicts $row]} {
            lappend cells "**none**"
            continue
        }
        lassign [dict get $verdicts $row] status detail
        set value [lindex $detail 0]
        set shown [expr {[string is double -strict $value] ? [figure $value] : $status}]
        lappend cells [expr {[verdict_met $status] ? $shown : "**$shown**"}]
    }
    append md "| $row | [dict get $units $row] | [join $cells { | }] |\n"
}
append md "\nPrinted beside the rows (no bound): the latest start-up ready time (RES within 3 mV and the\n"
append md "pin current within 2 % of V(RES)/R, planned by 45 us) and the slowest decision after a DAC step.\n\n"
append md "| figure | unit | [join [lmap corner $corners {dict get $corner name}] { | }] |\n"
append md "|---|---|[string repeat ---| [llength $corners]]\n"
foreach figure {ready_us decide_us} {
    set cells {}
    foreach corner $corners {
        set beside [dict get $results [dict get $corner name] beside]
        lappend cells [expr {[dict exists $beside $figure] ? [figure [dict get $beside $figure]] : "none"}]
    }
    append md "| $figure | us | [join $cells { | }] |\n"
}
append md "\n| corner | signoff exit | wall time (s) |\n|---|---|---|\n"
foreach corner $corners {
    set result [dict get $results [dict get $corner name]]
    append md "| [dict get $corner name] | [dict get $result exit] | [dict get $result seconds] |\n"
}
append md "\n## Failures\n\n"
if {[llength $failures] == 0} {
    append md "None: every row was met at every corner.\n"
} else {
    append md "Each miss as signoff printed it, with its open item in signoff/pending.\n\n"
    append md "| corner | row | verdict | open item |\n|---|---|---|---|\n"
    foreach failure $failures {
        lassign $failure name row status detail key listed
        set detail [string map {| \\|} $detail]
        append md "| $name | $row | $status: $detail | $key[expr {$listed ? "" : " (not listed)"}] |\n"
    }
}
write_text $record $md
puts "crossings: wrote $record ([llength $failures] misses, [format %.1f [expr {$elapsed / 60.0}]] min)"

# fail on a miss that is not an open item
set unlisted [lsearch -all -inline -index 5 $failures 0]
if {[llength $unlisted]} {
    puts "crossings: [llength $unlisted] misses are not in signoff/pending:"
    foreach failure $unlisted { puts "  [lindex $failure 4]: [lindex $failure 1] [lindex $failure 2]" }
    exit 1
}
exit 0

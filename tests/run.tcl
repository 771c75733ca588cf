#!/usr/bin/env tclsh
# project tests

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file mkdir $work
set passed 0
set failed 0
set misses {}

proc result {name good {detail ""}} {
    global passed failed
    if {$good} {
        incr passed
        puts "  pass  $name"
    } else {
        incr failed
        puts "  FAIL  $name $detail"
    }
}

# port order of every leaf, as strap_analog and the benches wire them
set ports {
    bias       {VDD VSS IBIAS ENH VBN VBNC VBP IDREF}
    reg_ota    {VDD VSS VREF RES PG VBN VBNC ENH}
    sense_core {VDD VSS PG RES ISR VBP ENH}
    sense_div  {VDD VSS ISR ISNS VBNC}
    idac       {VDD VSS IDREF BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 IDAC}
    icmp       {VDD VSS IDAC ISNS VBN VBP ENH CMPO}
    ls_up      {VDDL VDD VSS A Y YB}
    ls_dn      {VDD VDDL VSS A Y}
}
puts "netlists"
dict for {cell want} $ports {
    set path [file join $root build netlist $cell.spice]
    if {![file exists $path]} {
        result "netlist $cell" 0 "(missing $path)"
        continue
    }
    set fd [open $path r]
    set text [read $fd]
    close $fd
    set got {}
    regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> got
    result "netlist $cell ports" [expr {[string trim $got] eq $want}] "(got '$got')"
    result "netlist $cell devices resolved" [expr {![string match "*IS MISSING*" $text]}]
}

# every instance in strap_analog names a leaf with its port count
puts "strap_analog"
set fd [open [file join $root netlist strap_analog.spice] r]
set text [read $fd]
close $fd
set wrong {}
foreach line [split $text \n] {
    if {![regexp {^x\S+\s+(.*)\s+(\S+)$} $line -> nets cell]} continue
    if {![dict exists $ports $cell] || [llength $nets] != [llength [dict get $ports $cell]]} {
        lappend wrong $cell
    }
}
result "strap_analog instances match the leaves" [expr {[llength $wrong] == 0}] "($wrong)"

# the stab bench's copy with reg_ota's input brought out: strap_analog's ports and instances once
# RESP is taken out of its ports and read as RES in xreg; a copy with a changed line is told apart
proc circuit_lines {text} {
    set got {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> ports]} {
            lappend got [string map {" RESP " " "} " $ports "]
        } elseif {[regexp {^x\S+} $line]} {
            if {[string match "xreg *" $line]} { set line [string map {" RESP " " RES "} $line] }
            lappend got [string trim $line]
        }
    }
    return $got
}
set fd [open [file join $root benches strap_probe.spice] r]
set probe [read $fd]
close $fd
set want [circuit_lines $text]
result "strap_probe is strap_analog with reg_ota's RES input on RESP" \
    [expr {[circuit_lines $probe] eq $want && [llength $want] == 17 && [string match "*RESP PG*" $probe]}]
set changed [string map {"xdiv VDD VSS ISR ISNS VBNC" "xdiv VDD VSS ISNS ISR VBNC"} $probe]
result "strap_probe with a changed instance is told apart" \
    [expr {$changed ne $probe && [circuit_lines $changed] ne $want}]

# the drawn core's matching, read from its GDS: the drawn core passes, an off-centre replica
# and a lost pass unit fail, and so does a GDS that is not there
puts "sense_core layout"
set checker [file join $root tests layout matching.py]
proc matching {gds} {
    global checker
    if {[catch {exec klayout -zz -r $checker -rd gds=$gds 2>@1} log]} {
        return [dict create drawn "bad: klayout: $log"]
    }
    set cases [dict create]
    foreach line [split $log \n] {
        if {[regexp {^case (\w+): (ok|bad.*)$} $line -> name verdict]} {
            dict set cases $name $verdict
        }
    }
    return $cases
}
set cases [matching [file join $root build gds sense_core.gds]]
foreach {name want} {drawn ok off_centre bad missing_unit bad} {
    set got [expr {[dict exists $cases $name] ? [dict get $cases $name] : "not run"}]
    result "layout matching, $name case is $want" [string match "$want*" $got] "(got '$got')"
}
set cases [matching [file join $work no_such_core.gds]]
set got [expr {[dict exists $cases drawn] ? [dict get $cases drawn] : "not run"}]
result "layout matching, a missing GDS fails" [string match "bad*" $got] "(got '$got')"

# convert refuses bad input with a clear message
puts "convert arguments"
foreach {args expect} {abc "strap must be" 10 "strap must be" {107000 5} "RES load"} {
    set code [catch {exec tclsh [file join $root tools convert.tcl] {*}$args 2>@1} out options]
    set exit_code [expr {$code ? [lindex [dict get $options -errorcode] end] : 0}]
    result "convert $args refused" [expr {$exit_code == 2 && [string match "*$expect*" $out]}] "(exit $exit_code: $out)"
}

# known-answer tests of the benches' own measurements
foreach script [lsort [glob -nocomplain [file join $root tests measure *.tcl]]] {
    puts "[file rootname [file tail $script]]"
    source $script
}

if {[llength $misses]} {
    puts "listed misses (cases that fail and stay in, not counted against CI):"
    foreach miss $misses { puts "  $miss" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

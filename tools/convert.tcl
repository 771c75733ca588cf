#!/usr/bin/env tclsh
# convert: one conversion of the whole circuit at the typical corner

set root [file normalize [file join [file dirname [info script]] ..]]
set strap [expr {$argc > 0 ? [lindex $argv 0] : 107000}]
set cload [expr {$argc > 1 ? [lindex $argv 1] : "100p"}]

# check the arguments and the kit
if {![string is double -strict $strap] || $strap < 1000 || $strap > 1e7} {
    puts stderr "convert: the strap must be a resistance in ohms from 1k to 10M, not '$strap'"
    exit 2
}
if {![regexp {^[0-9.]+[pn]$} $cload]} {
    puts stderr "convert: the RES load must be a capacitance such as 100p, not '$cload'"
    exit 2
}
source [file join [file dirname [info script]] lib files.tcl]
set kit [file join [env_folder PDK_ROOT convert] ihp-sg13g2 libs.tech ngspice]
if {![file isdirectory [file join $kit models]]} {
    puts stderr "convert: no ihp-sg13g2 models under $::env(PDK_ROOT)"
    exit 2
}
set ::env(PDK) ihp-sg13g2
foreach need [list [file join $root build rtl strap_ctrl.vvp] [file join $root build netlist bias.spice]] {
    if {![file exists $need]} {
        puts stderr "convert: $need is missing; run make first"
        exit 2
    }
}

# run folder with the kit's start-up file
set run [file join $root build convert [format %.0f $strap]]
file mkdir $run
file copy -force [file join $kit .spiceinit] [file join $run .spiceinit]
set fd [open [file join $run .spiceinit] a]
puts $fd "set num_threads=1"
close $fd

# deck: typical models, the cells, then the bench with this strap
set deck [open [file join $run run.sp] w]
puts $deck "* conversion at tt, 3.3 V, 27 C"
foreach {lib section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} {
    puts $deck ".lib [file join $kit models $lib] $section"
}
puts $deck ".temp 27"

# simulator options, as the sign-off configuration sets them
if {![regexp -line {^options\s*=\s*"([^"]*)"} [read_text [file join $root signoff mitre_strap.toml]] -> options]} {
    puts stderr "convert: no \[spice\] options in signoff/mitre_strap.toml"
    exit 2
}
puts $deck ".option $options"
foreach netlist [lsort [glob [file join $root build netlist *.spice]]] {
    puts $deck ".include $netlist"
}
set bench [read_text [file join $root benches conv.sp]]
set bench [string map [list {$ROOT} $root] $bench]
regsub -line {^\.param vref=.*$} $bench ".param vref=1.4 rstrap=$strap cload=$cload" bench
regsub {^[^\n]*\n} $bench "" bench
puts $deck $bench
close $deck

# simulate and report
puts "convert: strap [format %.0f $strap] ohm, $cload on RES, typical corner, every block schematic (the sense core's schematic, not its extracted layout)"
set start [clock milliseconds]
cd $run
if {[catch {exec ngspice -b run.sp > run.log 2>@1} message] && ![file exists [file join $run run.log]]} {
    puts stderr "convert: ngspice failed: $message"
    exit 1
}
set log [read_text run.log]
set figures {}
foreach name {code expected t_done_us ok} {
    if {![regexp -line "^$name = (\[-0-9.eE+\]+)\$" $log -> value]} {
        puts stderr "convert: no '$name' in [file join $run run.log]"
        exit 1
    }
    dict set figures $name $value
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "CODE = %d (expected %d), EN to DONE = %.1f us, %s; %.1f s of simulation" \
    [expr {int([dict get $figures code])}] [expr {int([dict get $figures expected])}] \
    [dict get $figures t_done_us] [expr {[dict get $figures ok] == 1 ? "right" : "WRONG"}] $seconds]
exit [expr {[dict get $figures ok] == 1 ? 0 : 1}]

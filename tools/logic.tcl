#!/usr/bin/env tclsh
# logic: command bench of the sequencer around the model

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools lib logic.tcl]

# Stop the bench with a message and a non-zero exit.
proc stop {message} {
    puts stderr "logic: $message"
    exit 1
}

# run folder and corner, as signoff sets them
foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        stop "$name is not set; signoff runs this bench"
    }
}
set folder [file normalize $::env(SIGNOFF_DIR)]
file mkdir $folder

# model parameters from the block runs at this corner
puts "logic: block runs at $::env(SIGNOFF_CORNER) into $folder"
set blocks [file join $root tools lib blocks.tcl]
if {![file exists $blocks]} {
    stop "$blocks is missing"
}
if {[catch {source $blocks} message]} {
    stop "cannot read $blocks: $message"
}
if {[catch {blocks::run $folder} message]} {
    stop "block runs failed: $message"
}
set params [file join $folder model_params.txt]
if {![file exists $params] || [file size $params] == 0} {
    stop "the block runs wrote no $params"
}

# both benches in Icarus
puts "logic: logic bench and reset test in Icarus"
if {[catch {logic::run [file join $folder logic] $params} counts]} {
    stop $counts
}
puts "failures = [dict get $counts failures]"
puts "x_outputs = [dict get $counts x_outputs]"

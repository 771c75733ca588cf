#!/usr/bin/env tclsh
# blocks: the model's block runs and its parameter file
#
# Each deck of benches/model/ simulates one block at the corner that signoff gives, through
# $SIGNOFF_HEADER (models, temperature, options, vdd and vddl) and $SIGNOFF_NETLIST (the cells,
# the drawn sense core extracted). blocks::run DIR runs them in DIR/<block>/ and writes
# DIR/model_params.txt for model/strap_model.sv; it stops with an error when a run fails or a
# figure is missing or garbled. From the shell: tclsh tools/lib/blocks.tcl DIR.

source [file join [file dirname [info script]] files.tcl]

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # the block decks, run side by side
    variable decks {reg startup sense idac icmp}

    # how many lines each block prints of each table
    variable counts {reg 8 startup 2 sense 13 bit 8 cmp 7}

    # lines that void a run, as ngspice prints them
    variable run_error {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|Could not find include file|[Uu]nknown subckt|^\s*measure .* failed|meas\w* failed}
}

# Write DECK's run in FOLDER (header, cells, then the deck's body with $ROOT) and run ngspice.
proc blocks::simulate {deck folder} {
    blocks::finish [blocks::start $deck $folder] $deck $folder
}

# Write DECK's run in FOLDER and start ngspice there; returns the run's channel for blocks::finish.
proc blocks::start {deck folder} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "blocks: \$$name is not set or not readable; run under signoff's environment"
        }
    }
    file delete -force $folder
    file mkdir $folder

    # the deck with the corner's header and cells in front
    set fd [open $deck r]
    set lines [split [read $fd] \n]
    close $fd

    # the header's parameters (vdd, vddl, ...) stand over the deck's own
    set fd [open $::env(SIGNOFF_HEADER) r]
    set header [read $fd]
    close $fd
    set given {}
    foreach {- pairs} [regexp -all -inline -line {^\.param\s+(.*)$} $header] {
        foreach word $pairs {
            lappend given [lindex [split $word =] 0]
        }
    }
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.param\s+(.*)$} $line -> pairs]} {
            set words {}
            foreach word $pairs {
                if {[lindex [split $word =] 0] ni $given} {
                    lappend words $word
                }
            }
            if {[llength $words] == 0} continue
            set line ".param [join $words]"
        }
        lappend kept $line
    }
    set body [string map [list {$ROOT} $root] [join $kept \n]]
    set out [open [file join $folder run.sp] w]
    puts $out [lindex $lines 0]
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    puts $out $body
    close $out

    # the kit's start-up file (device models), one thread
    set pdk [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    file copy -force [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set fd [open [file join $folder .spiceinit] a]
    puts $fd "set num_threads=1"
    close $fd

    # stdout and stderr apart, so no message splits a number
    set here [pwd]
    cd $folder
    # (opened for writing: its output goes to the files, and closing waits for it to end)
    set code [catch {open "|ngspice -b run.sp > run.log 2> run.err" w} channel]
    cd $here
    if {$code} {
        error "blocks: ngspice did not start on [file tail $deck] in $folder: $channel"
    }
    return $channel
}

# Wait for the run on CHANNEL to end; an error when ngspice failed.
proc blocks::finish {channel deck folder} {
    if {[catch {close $channel} message]} {
        error "blocks: ngspice failed on [file tail $deck] in $folder: $message"
    }
}

# The text of a block's run: its log and its errors.
proc blocks::log {folder} {
    return [run_text $folder]
}

# Figures printed as "name = value" in TEXT; a value that is no number is kept as it is.
proc blocks::figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# One figure of a block: a finite number, or an error that names the block and its folder.
proc blocks::figure {figures block name folder} {
    if {![dict exists $figures $name]} {
        error "blocks: $block printed no $name (see $folder)"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [string match -nocase "*nan*" $value]
            || [string match -nocase "*inf*" $value]} {
        error "blocks: $block printed a garbled $name = '$value' (see $folder)"
    }
    return $value
}

# Read the runs under DIR and write DIR/model_params.txt; returns its path.
proc blocks::collect {dir} {
    variable decks
    variable counts
    variable run_error
    set got [dict create]
    foreach block $decks {
        set folder [file join $dir $block]
        if {![file exists [file join $folder run.log]]} {
            error "blocks: no run of $block in $folder"
        }
        set text [blocks::log $folder]
        foreach line [split $text \n] {
            if {[regexp $run_error $line]} {
                error "blocks: the $block run failed: [string trim $line] (see $folder)"
            }
        }
        dict set got $block [list [blocks::figures $text] $folder]
    }

    set params {}
    lappend params "# model parameters from the block runs (benches/model/), corner [blocks::corner]"

    # regulator error at every nominal strap
    lassign [dict get $got reg] figures folder
    for {set k 1} {$k <= [dict get $counts reg]} {incr k} {
        set ua [blocks::figure $figures reg reg${k}_ua $folder]
        set mv [blocks::figure $figures reg reg${k}_mv $folder]
        lappend params [format "reg_error %.6g %.6g" $ua $mv]
    }

    # sense ratio over the pin-current range
    lassign [dict get $got sense] figures folder
    for {set k 1} {$k <= [dict get $counts sense]} {incr k} {
        set ua [blocks::figure $figures sense sense${k}_ua $folder]
        set ratio [blocks::figure $figures sense sense${k}_ratio $folder]
        lappend params [format "sense_ratio %.6g %.8g" $ua $ratio]
    }

    # bit weights and IDREF
    lassign [dict get $got idac] figures folder
    for {set b 0} {$b < [dict get $counts bit]} {incr b} {
        set weight [blocks::figure $figures idac bit${b}_weight $folder]
        lappend params [format "bit_weight %d %.8g" $b $weight]
    }
    set idref [blocks::figure $figures idac idref_na $folder]
    if {$idref <= 0} {
        error "blocks: idac printed IDREF = $idref nA, not a current into the bias block (see $folder)"
    }
    lappend params [format "idref_na %.6g" $idref]

    # the DAC's all-off leakage, IDAC at code 0, as signed as the bit currents
    set leak [blocks::figure $figures idac leak_na $folder]
    lappend params [format "idac_leak_na %.6g" $leak]

    # comparator offset at each threshold code, against the IDAC it tripped at
    lassign [dict get $got icmp] figures folder
    for {set k 1} {$k <= [dict get $counts cmp]} {incr k} {
        set idac [blocks::figure $figures icmp cmp${k}_idac_na $folder]
        set offset [blocks::figure $figures icmp cmp${k}_offset_na $folder]
        if {$idac <= 0} {
            error "blocks: icmp printed IDAC = $idac nA at threshold $k, not a current into the comparator (see $folder)"
        }
        lappend params [format "cmp_offset_na %.6g %.6g" $idac $offset]
    }

    # the rise of RES at both strap ends: 10, 50, 90, 99 % and ready (fraction 1), and the load
    # it charged
    lassign [dict get $got startup] figures folder
    set cload [blocks::figure $figures startup startup_cload_pf $folder]
    if {$cload < 0} {
        error "blocks: startup printed a load of $cload pF (see $folder)"
    }
    lappend params [format "startup_cload_pf %.6g" $cload]
    for {set k 1} {$k <= [dict get $counts startup]} {incr k} {
        set ohm [blocks::figure $figures startup startup${k}_ohm $folder]
        foreach pct {10 50 90 99} {
            set us [blocks::figure $figures startup startup${k}_f${pct}_us $folder]
            lappend params [format "startup_rise %.6g %g %.6g" $ohm [expr {$pct / 100.0}] $us]
        }
        set us [blocks::figure $figures startup startup${k}_us $folder]
        lappend params [format "startup_rise %.6g 1 %.6g" $ohm $us]
    }

    set path [file join $dir model_params.txt]
    set fd [open $path w]
    puts $fd [join $params \n]
    close $fd
    return $path
}

# The corner's name, as signoff gives it.
proc blocks::corner {} {
    expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unknown"}
}

# Run every block deck under DIR, all at once, then write DIR/model_params.txt; returns its path.
proc blocks::run {dir} {
    variable root
    variable decks
    file mkdir $dir
    set start [clock milliseconds]
    set runs {}
    foreach block $decks {
        set deck [file join $root benches model $block.sp]
        lappend runs [blocks::start $deck [file join $dir $block]] $deck [file join $dir $block]
    }
    set failed {}
    foreach {channel deck folder} $runs {
        if {[catch {blocks::finish $channel $deck $folder} message]} {
            lappend failed $message
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
    puts "block runs $decks ([blocks::corner], transistors with the extracted core, side by side):\
        [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    return [blocks::collect $dir]
}

# from the shell: tclsh tools/lib/blocks.tcl DIR
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/lib/blocks.tcl DIR"
        exit 2
    }
    if {[catch {blocks::run [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
    puts "parameters written to [file join [lindex $argv 0] model_params.txt]"
}

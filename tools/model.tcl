#!/usr/bin/env tclsh
# model: the real-number model's trips against the transistors' (command bench `model`)
#
# At the corner signoff gives, in $SIGNOFF_DIR:
#   blocks/     the block runs of benches/model/ (transistors, the sense core extracted), which
#               write blocks/model_params.txt (tools/lib/blocks.tcl)
#   model/      model/trips_tb.sv in Icarus on those parameters: the model's seven trips
#   thresh/     benches/thresh.sp run here on its own: the transistors' seven trips, whole analog
#               with the extracted core
# and prints model_trip1_ua .. model_trip7_ua (the model), transistor_trip1_ua ..
# transistor_trip7_ua (the transistors) and agree_pct, the worst of the seven
# |model / transistors - 1| in percent. Any failed run exits 1.

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $model::root tools lib blocks.tcl]

# The seven trips a run printed as tripK_ua in TEXT, as a list; an error names what is missing.
proc model::trips {text what} {
    set figures [blocks::figures $text]
    set trips {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend trips [blocks::figure $figures $what trip${k}_ua ""]
    }
    return $trips
}

# The model's trips on the parameter file PARAMS, run in FOLDER.
proc model::model_trips {params folder} {
    variable root
    file delete -force $folder
    file mkdir $folder
    set vvp [file join $folder trips_tb.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $vvp [file join $root model strap_model.sv] \
            [file join $root model trips_tb.sv] [file join $root rtl strap_ctrl.sv] 2>@1} message]} {
        error "model: trips_tb does not compile: $message"
    }
    set code [catch {exec vvp -n $vvp +model_params=[file normalize $params] 2>@1} log]
    set fd [open [file join $folder run.log] w]
    puts $fd $log
    close $fd
    if {$code} {
        error "model: trips_tb failed (see [file join $folder run.log]): [lindex [split $log \n] end]"
    }
    return [model::trips $log "the model (trips_tb)"]
}

# The transistors' trips: benches/thresh.sp with the corner's header and cells, in FOLDER;
# a FAKE file stands in for netlist/strap_analog.spice in the known-answer tests.
proc model::transistor_trips {folder {fake ""}} {
    variable root
    set deck [file join $root benches thresh.sp]
    if {$fake ne ""} {
        file mkdir [file join $folder ..]
        set fd [open $deck r]
        set text [read $fd]
        close $fd
        set text [string map [list {$ROOT/netlist/strap_analog.spice} $fake] $text]
        set text [join [lsearch -all -inline -not -regexp [split $text \n] {^dwell}] \n]
        set deck [file join [file dirname $folder] thresh_fake.sp]
        set fd [open $deck w]
        puts -nonewline $fd $text
        close $fd
    }
    blocks::simulate $deck $folder
    set text [blocks::log $folder]
    foreach line [split $text \n] {
        if {[regexp $blocks::run_error $line]} {
            error "model: the thresh run failed: [string trim $line] (see $folder)"
        }
    }
    return [model::trips $text "the transistors (thresh, $folder)"]
}

# The worst |model / transistors - 1| in percent over two lists of trips.
proc model::agree {model transistors} {
    if {[llength $model] != 7 || [llength $transistors] != 7} {
        error "model: seven trips each are needed, got [llength $model] and [llength $transistors]"
    }
    set worst -1
    foreach m $model t $transistors {
        if {!($t > 0) || !($m > 0)} {
            error "model: a trip is not a positive current (model $m uA, transistors $t uA)"
        }
        set pct [expr {abs($m / $t - 1) * 100}]
        if {$pct > $worst} {
            set worst $pct
        }
    }
    return $worst
}

proc model::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "model: \$SIGNOFF_DIR is not set; run as signoff's command bench"
    }
    set dir $::env(SIGNOFF_DIR)
    set corner [blocks::corner]

    # block runs and their parameters
    set params [blocks::run [file join $dir blocks]]
    puts "parameters ($corner, from the block runs): $params"

    # the model's trips, then the transistors'
    set model [model::model_trips $params [file join $dir model]]
    set start [clock milliseconds]
    set transistors [model::transistor_trips [file join $dir thresh]]
    puts "thresh run ($corner, transistors with the extracted core):\
        [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"

    # each trip, then the figures
    set k 0
    foreach m $model t $transistors {
        incr k
        puts [format "trip %d at %s: model %.4f uA, transistors (extracted core) %.4f uA, %+.3f %%" \
            $k $corner $m $t [expr {($m / $t - 1) * 100}]]
    }
    set k 0
    foreach m $model {
        incr k
        puts [format "model_trip%d_ua = %.5f" $k $m]
    }
    set k 0
    foreach t $transistors {
        incr k
        puts [format "transistor_trip%d_ua = %.5f" $k $t]
    }
    puts [format "agree_pct = %.4f" [model::agree $model $transistors]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr $message
        puts "model bench failed: $message"
        exit 1
    }
}

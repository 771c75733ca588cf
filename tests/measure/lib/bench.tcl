# bench runs for the known-answer tests

source [file join $root tools lib files.tcl]

# kit and environment for ngspice; the shell's PDK may name another kit
set ::env(PDK) ihp-sg13g2
set kit [file join [env_folder PDK_ROOT tests] ihp-sg13g2 libs.tech ngspice]

# lines that void a run, as ngspice prints them
set run_error {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|Could not find include file|[Uu]nknown subckt}

# Run benches/BENCH.sp in build/tests/CASE with -fake FILE in place of the analog netlist,
# -include FILES after the header, -params {NAME VALUE} over its row parameters and -swap
# {TEXT TEXT} replacements made before $ROOT. Returns code, errors, figures, log and folder.
# Return the simulator options of the sign-off configuration.
proc spice_options {} {
    global root
    set fd [open [file join $root signoff mitre_strap.toml] r]
    set config [read $fd]
    close $fd
    if {![regexp -line {^options\s*=\s*"([^"]*)"} $config -> options]} {
        error "no \[spice\] options in signoff/mitre_strap.toml"
    }
    return $options
}

proc bench_run {bench case args} {
    global root work kit run_error
    set options [dict merge {-fake "" -include {} -params {} -swap {}} $args]
    set folder [file join $work $case]
    file delete -force $folder
    file mkdir $folder

    # read the bench and take its row parameters as defaults
    set fd [open [file join $root benches $bench.sp] r]
    set text [read $fd]
    close $fd
    set params [dict create vdd 3.3 vddl 1.2]
    set body {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp {^\.param\s+(.*)$} $line -> pairs] && [row_params $pairs found]} {
            set params [dict merge $params $found]
            continue
        }
        lappend body $line
    }
    set params [dict merge $params [dict get $options -params]]
    set body [join $body \n]

    # put the fake in place of the analog netlist, then the project root; a fake models X
    # itself, so the drawn core's well junction on X goes with the real netlist
    set swaps [dict get $options -swap]
    if {[dict get $options -fake] ne ""} {
        lappend swaps {$ROOT/netlist/strap_analog.spice} [dict get $options -fake]
        set body [join [lsearch -all -inline -not -regexp [split $body \n] {^dwell}] \n]
    }
    set body [string map $swaps $body]
    set body [string map [list {$ROOT} $root] $body]

    # write the header: typical models, temperature, parameters, includes
    set deck [open [file join $folder run.sp] w]
    puts $deck "* $bench known-answer run: $case"
    foreach {lib section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ cornerDIO.lib dio_tt} {
        puts $deck ".lib [file join $kit models $lib] $section"
    }
    puts $deck ".temp 27"
    puts $deck ".option [spice_options]"
    dict for {name value} $params {
        puts $deck ".param $name=$value"
    }
    foreach path [dict get $options -include] {
        puts $deck ".include $path"
    }
    puts $deck $body
    close $deck

    # copy the kit's start-up file, one thread
    if {[catch {file copy -force [file join $kit .spiceinit] [file join $folder .spiceinit]} message]} {
        return [dict create code -1 errors [list $message] figures {} log "" folder $folder]
    }
    set fd [open [file join $folder .spiceinit] a]
    puts $fd "set num_threads=1"
    close $fd

    # run ngspice with stdout and stderr apart, so no message splits a number
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b run.sp > run.log 2> run.err} message options_out]
    cd $here
    set exit 0
    set errors {}
    if {$code} {
        set exit [lindex [dict get $options_out -errorcode] end]
        if {![string is integer -strict $exit]} {
            set exit -1
            lappend errors $message
        }
    }
    set log [run_text $folder]

    # collect error lines and printed figures
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp $run_error $line]} {
            lappend errors [string trim $line]
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return [dict create code $exit errors $errors figures $figures log $log folder $folder]
}

# Split "a=1 b=2" into a dict; true only if every word is a plain name=value.
proc row_params {pairs varname} {
    upvar 1 $varname found
    set found [dict create]
    foreach word $pairs {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> name value]} {
            return 0
        }
        dict set found $name $value
    }
    return [expr {[dict size $found] > 0}]
}

# A short reason why a run is void, or "" for a clean run.
proc run_trouble {run} {
    if {[llength [dict get $run errors]]} {
        return "ngspice: [lindex [dict get $run errors] 0]"
    }
    if {[dict get $run code] != 0} {
        return "ngspice exit [dict get $run code]"
    }
    return ""
}

# Check a figure against its known answer, within an absolute tolerance.
# A check that disagrees with the bench and is kept as a listed miss gives -miss REASON.
proc known {run label name want tolerance args} {
    global misses
    set trouble [run_trouble $run]
    set figures [dict get $run figures]
    set measured 0
    if {$trouble ne ""} {
        set good 0
        set detail "($trouble; see [dict get $run folder])"
    } elseif {![dict exists $figures $name]} {
        set good 0
        set detail "(no $name printed; see [dict get $run folder])"
    } else {
        set measured 1
        set got [dict get $figures $name]
        set good [expr {abs($got - $want) <= $tolerance}]
        set detail "(got $got, want $want +- [format %g $tolerance])"
    }

    # only a clean run that measured a wrong value can be a listed miss
    if {!$good && $measured && [dict exists $args -miss]} {
        lappend misses "$label: $name $detail; [dict get $args -miss]"
        puts "  miss  $label: $name $detail"
        return
    }
    result "$label: $name = $want" $good $detail
}

# A garbled or missing input must void the run or print none of the figures.
proc refused {run label names args} {
    global misses
    set trouble [run_trouble $run]
    set printed {}
    foreach name $names {
        if {[dict exists [dict get $run figures] $name]} {
            lappend printed "$name = [dict get $run figures $name]"
        }
    }
    set good [expr {$trouble ne "" || [llength $printed] == 0}]
    if {$good} {
        set detail ""
    } else {
        set detail "(printed [join $printed {, }] from a clean run; see [dict get $run folder])"
    }
    if {!$good && [dict exists $args -miss]} {
        lappend misses "$label $detail; [dict get $args -miss]"
        puts "  miss  $label $detail"
        return
    }
    result "$label fails" $good $detail
}

# Run a whole-circuit bench on the comparator fake with logic that never raises DONE: every
# figure that needs DONE must be refused.
proc refused_stuck {bench names} {
    global root work
    set cases [file join $root tests cases]
    set vvp [file join $work stuck_ctrl.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $vvp [file join $cases stuck_ctrl.sv] 2>@1} message]} {
        result "$bench, stuck logic compiles" 0 "($message)"
        return
    }
    set run [bench_run $bench ${bench}_stuck -fake [file join $cases strap_comparator.spice] \
        -swap [list {$ROOT/build/rtl/strap_ctrl.vvp} $vvp]]
    refused $run "$bench, DONE never rises" $names
}

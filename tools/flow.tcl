#!/usr/bin/env tclsh
# flow: strap_ctrl through the stock OpenROAD flow, with its slack and violations
#
#   tclsh tools/flow.tcl [FOLDER]    (default build/flow; outside it only yosys's temporary
#                                     folders and Liberty cache, under TMPDIR)
#
# Prints, read from the flow's own reports:
#   setup_slack_ns  worst setup slack at the slow corner, 6_finish.rpt
#   hold_slack_ns   worst hold slack at the fast corner, 6_finish.rpt
#   violations      detailed routing's violations (5_route_drc.rpt) plus the findings of
#                   KLayout DRC on the final GDS (6_drc.lyrdb, the kit's minimal deck)
# and exits non-zero when the flow fails or a report or a figure is missing.
#
# The deck's chip-level density rules (global density, or coverage of any 800 x 800 um
# window) are printed apart and not counted: they are met by the chip's fill, not by a
# 0.02 mm2 block; every other rule counts.

source [file join [file dirname [info script]] lib files.tcl]

# Read a whole report; a missing one is an error that names it.
proc flow_read {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    return [read_text $path]
}

# Every timing path in an OpenSTA report, as a list of {type corner slack}: type is max
# (setup) or min (hold), read from each path's own header, never from the section order.
proc flow_paths {text} {
    set paths {}
    set type ""
    set corner ""
    foreach line [split $text \n] {
        if {[regexp {^\s*Startpoint:} $line]} {
            set type ""
            set corner ""
        } elseif {[regexp {^\s*Path Type:\s*(\S+)} $line -> word]} {
            set type $word
        } elseif {[regexp {^\s*Corner:\s*(\S+)} $line -> word]} {
            set corner $word
        } elseif {[regexp {^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            if {![string is double -strict $value]} {
                error "garbled slack '$value'"
            }
            if {$type ni {max min} || $corner eq ""} {
                error "slack $value without its path type and corner"
            }
            if {($verdict eq "MET") != ($value >= 0)} {
                error "slack $value marked $verdict"
            }
            lappend paths [list $type $corner $value]
        }
    }
    return $paths
}

# Worst slack of one type at one corner.
proc flow_slack {paths type corner} {
    set worst ""
    foreach path $paths {
        lassign $path t c value
        if {$t eq $type && $c eq $corner && ($worst eq "" || $value < $worst)} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no $type path at the $corner corner"
    }
    return $worst
}

# Detailed routing's violations: one "violation type:" entry each in its DRC report.
proc flow_route_violations {text} {
    return [regexp -all -line {^\s*violation type:} $text]
}

# KLayout DRC's findings in its report database: {violations N density M}, density for the
# chip-level density rules, named by their own descriptions in the database.
proc flow_drc {text} {
    if {![regexp {<report-database>.*</report-database>} $text]} {
        error "garbled DRC report"
    }
    set chip {}
    foreach {-> name description} [regexp -all -inline \
            {<category>\s*<name>([^<]*)</name>\s*<description>([^<]*)</description>} $text] {
        set name [string trim $name ']
        if {[regexp -nocase {density|coverage} $description]
                && [regexp -nocase {global|800 x 800} $description]} {
            lappend chip $name
        }
    }
    set counts [dict create violations 0 density 0]
    foreach item [regexp -all -inline {<item>.*?</item>} $text] {
        if {![regexp {<category>'?([^<']+)'?</category>} $item -> name]} {
            error "DRC finding without a rule"
        }
        dict incr counts [expr {$name in $chip ? "density" : "violations"}]
    }
    return $counts
}

# The three figures from a folder of reports.
proc flow_figures {reports} {
    set paths [flow_paths [flow_read [file join $reports 6_finish.rpt]]]
    set route [flow_route_violations [flow_read [file join $reports 5_route_drc.rpt]]]
    set drc [flow_drc [flow_read [file join $reports 6_drc.lyrdb]]]
    return [dict create \
        setup_slack_ns [flow_slack $paths max slow] \
        hold_slack_ns [flow_slack $paths min fast] \
        violations [expr {$route + [dict get $drc violations]}] \
        route_violations $route drc_violations [dict get $drc violations] \
        density [dict get $drc density]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        set ::env(FLOW_HOME) /opt/orfs/flow
    }

    # the tools and the stock flow
    foreach tool {make stdbuf yosys openroad klayout} {
        if {[auto_execok $tool] eq ""} {
            puts stderr "flow: $tool is not installed"
            exit 1
        }
    }
    set makefile [file join $::env(FLOW_HOME) Makefile]
    if {![file isfile $makefile] || ![file isdirectory [file join $::env(FLOW_HOME) platforms ihp-sg13g2]]} {
        puts stderr "flow: no stock flow with ihp-sg13g2 under $::env(FLOW_HOME)"
        exit 1
    }

    # a fresh folder, so that no report of an earlier run is read
    foreach part {logs objects reports results home flow.log} {
        file delete -force [file join $work $part]
    }
    file mkdir $work [file join $work home]
    cd $work

    # the tools' caches and histories stay in the folder too, the temporary files do not: yosys
    # drives yosys-abc through pipes, from a folder under TMPDIR, and with TMPDIR in this deep
    # run folder both sat idle in the first ABC pass in the two clean-clone CI runs of 2026-12-23;
    # signoff's runner gives its own tools TMPDIR=/tmp for a hang of ABC on a long TMPDIR, so the
    # TMPDIR the bench is given is kept (/tmp when none is); yosys removes its run folders there,
    # and keeps its Liberty cache (yosys-liberty-scl-cache-*) there for the next run
    set ::env(HOME) [file join $work home]
    if {![info exists ::env(TMPDIR)] || $::env(TMPDIR) eq ""} {
        set ::env(TMPDIR) /tmp
    }
    foreach {name part} {XDG_CACHE_HOME .cache XDG_STATE_HOME .local/state XDG_CONFIG_HOME .config
            XDG_DATA_HOME .local/share MPLCONFIGDIR .config/matplotlib} {
        set ::env($name) [file join $work home $part]
    }

    # synthesis to detailed routing and the final report, then DRC on the GDS; two cores
    set ::env(NUM_CORES) 2
    set log [file join $work flow.log]
    set start [clock seconds]
    # stdbuf: every tool of the flow, yosys-abc among them, writes its output a line at a time
    set failed [catch {exec stdbuf -oL -eL make -f $makefile FLOW_HOME=$::env(FLOW_HOME) WORK_HOME=$work \
        DESIGN_CONFIG=[file join $root flow config.mk] finish drc >& $log}]
    puts "flow: [expr {[clock seconds] - $start}] s, log $log"
    if {$failed} {
        puts stderr "flow: the stock flow failed; the end of $log:"
        catch {exec tail -n 30 $log} tail
        puts stderr $tail
        exit 1
    }

    # the figures from the flow's reports
    if {[catch {flow_figures [file join $work reports ihp-sg13g2 strap_ctrl base]} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    puts "flow: [dict get $figures route_violations] violations after detailed routing,\
        [dict get $figures drc_violations] in KLayout DRC, and [dict get $figures density]\
        chip-level density findings left to the chip's fill"
    foreach name {setup_slack_ns hold_slack_ns violations} {
        puts "$name = [dict get $figures $name]"
    }
}

#!/usr/bin/env tclsh
# flow: strap_ctrl through the stock OpenROAD flow, with its slack and violations
#
#   tclsh tools/flow.tcl [FOLDER]    (default build/flow; outside it only yosys's temporary
#                                     folders and Liberty cache, under TMPDIR)
#
# Prints, read from the flow's own reports:
#   setup_slack_ns  worst setup slack at the slow corner, 6_finish.rpt
#   hold_slack_ns   worst hold slack at the fast corner, 6_finish.rpt
#   violations      detailed routing's violations (5_route_drc.rpt, whose count must agree
#                   with the router's own final count in its log, 5_2_route.log) plus the
#                   findings of KLayout DRC on the final GDS (6_drc.lyrdb, the kit's minimal deck,
#                   whose findings must be as many as the flow's own count, 6_drc_count.rpt)
# and exits non-zero when the flow fails, a report, a log or a figure is missing, or the
# routing report and the routing log, or the DRC database and its count, disagree.
#
# The deck's chip-level density rules (global density, or coverage of any 800 x 800 um
# window) are printed apart and not counted: they are met by the chip's fill, not by a
# 0.02 mm2 block; every other rule counts.

source [file join [file dirname [info script]] lib files.tcl]

# Read a whole report (or log); a missing one is an error that names it.
proc flow_read {path {what report}} {
    if {![file isfile $path]} {
        error "missing $what $path"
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

# The violations listed in detailed routing's DRC report, as OpenROAD writes each: a
# "violation type:" line, a tab-indented "srcs:" line, an optional "comment:" line and a
# "bbox = (x, y) - (x, y) on Layer L" line closing it. A clean route writes an empty report.
# Any other line, or a last entry without its bbox, is an error: the report is not what the
# router wrote.
proc flow_route_report {text} {
    if {$text eq ""} {
        return 0
    }
    if {[string index $text end] ne "\n"} {
        error "routing report cut: its last line has no end"
    }
    set number {-?[0-9]+\.[0-9]+}
    set bbox "^\tbbox = \\($number, $number\\) - \\($number, $number\\) on Layer \\S+\$"
    set count 0
    set state bbox
    set n 0
    foreach line [split [string range $text 0 end-1] \n] {
        incr n
        if {[regexp {^violation type: \S} $line]} {
            set want {bbox}
            set next type
        } elseif {[regexp {^\tsrcs:} $line]} {
            set want {type}
            set next srcs
        } elseif {[regexp {^\tcomment: } $line]} {
            set want {srcs}
            set next comment
        } elseif {[regexp $bbox $line]} {
            set want {srcs comment}
            set next bbox
            incr count
        } else {
            error "garbled routing report, line $n: '$line'"
        }
        if {$state ni $want} {
            error "garbled routing report, line $n out of place: '$line'"
        }
        set state $next
    }
    if {$state ne "bbox"} {
        error "routing report cut: its last violation has no bbox"
    }
    return $count
}

# Detailed routing's own final violation count in its log: the "Number of violations" line
# (DRT-0199) that closes the last iteration of the last run, after that run's start (DRT-0194)
# and before its "Complete detail routing" (DRT-0198), all after the log's detailed_route
# command that writes 5_route_drc.rpt (the stock flow's antenna repair may route again without
# echoing it). A count that is not a whole number is an error, and so is a log without the
# command, the start, a count or the end.
proc flow_route_log {text} {
    set command -1
    set start -1
    set counted -1
    set done -1
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^detailed_route\s.*-output_drc\s+(\S+)} $line -> drc]} {
            if {[file tail $drc] ne "5_route_drc.rpt"} {
                error "the route log's detailed_route writes $drc, not 5_route_drc.rpt"
            }
            set command $n
        } elseif {[regexp {\[INFO DRT-0194\]\s+Start detail routing} $line]} {
            set start $n
        } elseif {[regexp {\[INFO DRT-0199\]\s+Number of violations\s*=\s*(.*)$} $line -> value]} {
            if {![regexp {^([0-9]+)\.$} [string trim $value] -> number]} {
                error "garbled violation count '[string trim $value]' in the route log, line $n"
            }
            set counted $n
            set count [scan $number %d]
        } elseif {[regexp {\[INFO DRT-0198\]\s+Complete detail routing} $line]} {
            set done $n
        }
    }
    if {$command < 0} {
        error "no detailed_route command in the route log"
    }
    if {$start < $command} {
        error "no start of detailed routing (DRT-0194) after its command in the route log"
    }
    if {$counted < $start} {
        error "no final violation count (DRT-0199) of detailed routing in the route log"
    }
    if {$done < $counted} {
        error "detailed routing did not complete (no DRT-0198 after its last count) in the route log"
    }
    return $count
}

# Detailed routing's violations: the entries of its DRC report, which must be as many as the
# router's own final count in its log.
proc flow_route_violations {report log} {
    set report_text [flow_read $report]
    set log_text [flow_read $log "route log"]
    if {[catch {flow_route_report $report_text} listed]} {
        error "$listed, in $report"
    }
    if {[catch {flow_route_log $log_text} counted]} {
        error "$counted, $log"
    }
    if {$listed != $counted} {
        error "routing report and routing log disagree: $report lists $listed violations,\
            detailed routing's final count in $log is $counted"
    }
    return $counted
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

# The flow's own count of KLayout DRC's findings, 6_drc_count.rpt: the stock Makefile writes
# it with grep -c "<value>" on the database, so it is one whole number in decimal on a line of
# its own (0 included) and nothing else; an empty file (grep failed) or any other text is an
# error.
proc flow_drc_count {text} {
    if {[regexp {^[0-9]+$} $text]} {
        error "DRC count cut: its line has no end"
    }
    if {![regexp {^(0|[1-9][0-9]*)\n$} $text -> number]} {
        set shown [string map {\n \\n} [string range [string trimright $text \n] 0 39]]
        error "garbled DRC count '$shown'"
    }
    return [scan $number %d]
}

# KLayout DRC's findings, as flow_drc reads them from the database, whose total (density
# findings and violations together) must be the flow's own count in its count file. The
# count file counts the database's lines that hold a <value>: one per finding in the
# databases of the reference runs, each finding's one marker shape. A disagreement names both
# files, the findings read and the lines with a <value> in the database.
proc flow_drc_findings {database count_file} {
    set text [flow_read $database]
    if {[catch {flow_drc $text} counts]} {
        error "$counts, in $database"
    }
    set count_text [flow_read $count_file "DRC count"]
    if {[catch {flow_drc_count $count_text} counted]} {
        error "$counted, in $count_file"
    }
    set read [expr {[dict get $counts violations] + [dict get $counts density]}]
    if {$read != $counted} {
        set values [llength [lsearch -all [split $text \n] *<value>*]]
        error "DRC database and DRC count disagree: $database holds $read findings\
            ([dict get $counts violations] violations, [dict get $counts density] density;\
            $values lines with a <value>), the count in $count_file is $counted"
    }
    return $counts
}

# The three figures from a folder of reports and the folder of the flow's logs.
proc flow_figures {reports logs} {
    set paths [flow_paths [flow_read [file join $reports 6_finish.rpt]]]
    set route [flow_route_violations [file join $reports 5_route_drc.rpt] \
        [file join $logs 5_2_route.log]]
    set drc [flow_drc_findings [file join $reports 6_drc.lyrdb] \
        [file join $reports 6_drc_count.rpt]]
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
    env_folder PDK_ROOT flow
    env_folder FLOW_HOME flow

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
    if {[catch {flow_figures [file join $work reports ihp-sg13g2 strap_ctrl base] \
            [file join $work logs ihp-sg13g2 strap_ctrl base]} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    puts "flow: [dict get $figures route_violations] violations after detailed routing (its report\
        and its log agree),\
        [dict get $figures drc_violations] in KLayout DRC, and [dict get $figures density]\
        chip-level density findings left to the chip's fill (the DRC database and its count\
        agree)"
    foreach name {setup_slack_ns hold_slack_ns violations} {
        puts "$name = [dict get $figures $name]"
    }
}

# record helpers

source [file join [file dirname [info script]] files.tcl]

# Return a TOML value as Tcl: a quoted string without its quotes, anything else trimmed.
proc toml_value {raw} {
    set raw [string trim $raw]
    if {[regexp {^"((?:[^"\\]|\\.)*)"} $raw -> inner]} {
        return $inner
    }
    regsub {\s+#.*$} $raw "" raw
    return [string trim $raw]
}

# Return the tables of an array [[KIND]] in a TOML text, each as a dict of its plain keys.
proc toml_tables {text kind} {
    set tables {}
    set current ""
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(.+)\]\]$} $line -> name] || [regexp {^\[([^\[\]]+)\]$} $line -> name]} {
            if {$inside} { lappend tables $current }
            set inside [expr {[string trim $name] eq $kind && [string match {\[\[*} $line]}]
            set current [dict create]
            continue
        }
        if {$inside && [regexp {^([A-Za-z_][\w.]*)\s*=\s*(.*)$} $line -> key raw]} {
            dict set current $key [toml_value $raw]
        }
    }
    if {$inside} { lappend tables $current }
    return $tables
}

# Return the plain keys of one table [SECTION] in a TOML text.
proc toml_section {text section} {
    set table [dict create]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            set inside [expr {$line eq "\[$section\]"}]
            continue
        }
        if {$inside && [regexp {^([A-Za-z_][\w.]*)\s*=\s*(.*)$} $line -> key raw]} {
            dict set table $key [toml_value $raw]
        }
    }
    return $table
}

# Return the corners that each row of a configuration names, as a dict of row and corner list;
# a row without corners is not in it.
proc row_corners {text} {
    set named [dict create]
    foreach row [toml_tables $text spec] {
        if {[dict exists $row corners]} {
            set corners [regexp -all -inline {[A-Za-z_]\w*} [dict get $row corners]]
            if {[llength $corners] == 0} {
                error "row [dict get $row name]: corners names none"
            }
            dict set named [dict get $row name] $corners
        }
    }
    return $named
}

# True where a row runs at a corner: it names none, or names this one.
proc row_applies {named row corner} {
    expr {![dict exists $named $row] || $corner in [dict get $named $row]}
}

# Compare the rows of a configuration with the rows of its sources (the locked limits and the
# project's configuration): each must exist there under its name with the same figure and
# bounds. Returns a list of differences, empty when every row is the source's own.
proc rows_unchanged {text sources} {
    set known [dict create]
    foreach source $sources {
        foreach row [toml_tables $source spec] {
            if {[dict exists $row name]} {
                dict set known [dict get $row name] $row
            }
        }
    }
    set problems {}
    set rows [toml_tables $text spec]
    if {[llength $rows] == 0} {
        lappend problems "no \[\[spec\]\] rows"
    }
    foreach row $rows {
        if {![dict exists $row name]} {
            lappend problems "a row without a name"
            continue
        }
        set name [dict get $row name]
        if {![dict exists $known $name]} {
            lappend problems "$name: no such row in the specification or the project"
            continue
        }
        set source [dict get $known $name]
        foreach key {figure min max samples statistic stretch} {
            set mine [expr {[dict exists $row $key] ? [dict get $row $key] : "-"}]
            set theirs [expr {[dict exists $source $key] ? [dict get $source $key] : "-"}]
            if {$mine ne $theirs && !([string is double -strict $mine] && [string is double -strict $theirs] && $mine == $theirs)} {
                lappend problems "$name: $key is $mine here and $theirs in the source"
            }
        }
    }
    return $problems
}

# Compare a configuration of other corners with the sign-off's: the same rows and bounds, the
# same netlists, drawn blocks and simulator options. Returns a list of differences.
proc config_problems {text limits project} {
    set problems [rows_unchanged $text [list $limits $project]]
    foreach section {library spice} {
        if {[toml_section $text $section] ne [toml_section $project $section]} {
            lappend problems "\[$section\] differs from signoff/mitre_strap.toml"
        }
    }
    if {[toml_tables $text cell] ne [toml_tables $project cell]} {
        lappend problems "the \[\[cell\]\] entries (drawn blocks) differ from signoff/mitre_strap.toml"
    }
    return $problems
}

# Return the verdicts that signoff prints, one "row NAME, STATUS: DETAIL" line each, as a
# dict of name and {status detail}. A log with no verdict is an error.
proc row_verdicts {log} {
    set verdicts [dict create]
    foreach line [split $log \n] {
        if {[regexp {^row ([A-Za-z_]\w*), ([^:]+): (.*)$} $line -> name status detail]} {
            dict set verdicts $name [list [string trim $status] [string trim $detail]]
        }
    }
    if {[dict size $verdicts] == 0} {
        error "no row verdicts in the log"
    }
    return $verdicts
}

# True for a verdict of a row that holds.
proc verdict_met {status} {
    return [string match "met*" $status]
}

# Split one CSV line, with double-quoted fields.
proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# Return the values of one row in signoff's values.csv as a list of {where value}.
proc csv_row_values {path row} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: not a table of values (header '[lindex $lines 0]')"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            error "$path: garbled line '$line'"
        }
        lassign $fields name where value
        if {$name ne $row} continue
        if {![string is double -strict $value]} {
            error "$path: $row at $where is '$value', not a number"
        }
        lappend values [list $where $value]
    }
    return $values
}

# Return the largest value of a row at each corner, as a dict of corner and value; the corner
# is the first word of the place.
proc corner_worst_high {pairs} {
    set worst [dict create]
    foreach pair $pairs {
        lassign $pair where value
        set corner [lindex [split $where " ,"] 0]
        if {![dict exists $worst $corner] || $value > [dict get $worst $corner]} {
            dict set worst $corner $value
        }
    }
    return $worst
}

# Lines of an ngspice log that void its run.
set ::run_error {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|^Undefined parameter|Unable to open input file|[Uu]nknown subckt}

# Read the figures NAMES from one run's log. Returns {figures reason}: the figures as a
# dict, or an empty dict and the reason why the run is void.
proc run_figures {path names} {
    if {![file readable $path]} {
        return [list {} "no log"]
    }
    set log [read_text $path]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp $::run_error $line]} {
            return [list {} "ngspice: [string trim $line]"]
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $figures $name]} {
                return [list {} "$name printed twice"]
            }
            if {![string is double -strict $value]} {
                return [list {} "$name is '$value'"]
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            return [list {} "no $name"]
        }
    }
    return [list $figures ""]
}

# Read every mismatch sample of BENCH at CORNER from signoff's run folders under SPEC.
# Returns {samples void}: a list of figure dicts, and a list of "folder: reason".
proc sample_runs {spec bench corner names} {
    set samples {}
    set void {}
    set folders [lsort -dictionary [glob -nocomplain -type d [file join $spec $bench ${corner}_sample_*]]]
    foreach folder $folders {
        lassign [run_figures [file join $folder run.log] $names] figures reason
        if {$reason ne ""} {
            lappend void "[file tail $folder]: $reason"
        } else {
            lappend samples $figures
        }
    }
    return [list $samples $void]
}

# Return one figure from every sample.
proc sample_column {samples name} {
    set column {}
    foreach sample $samples {
        lappend column [dict get $sample $name]
    }
    return $column
}

# Sample standard deviation (n - 1), as signoff's sigma statistic.
proc sigma {values} {
    if {[llength $values] < 2} {
        error "sigma needs two values or more, got [llength $values]"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "sigma of '$value', not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $values] - 1))}]
}

# Gap from a trip to the nearer of its strap bounds (negative outside them).
proc nearer_gap {value low high} {
    foreach number [list $value $low $high] {
        if {![string is double -strict $number]} {
            error "gap of '$number', not a number"
        }
    }
    if {$low >= $high} {
        error "bounds $low and $high in the wrong order"
    }
    return [expr {min($value - $low, $high - $value)}]
}

# Return {corner value gap} for the corner whose trip lies nearest a bound, from a dict of
# corner and trip.
proc worst_gap {trips low high} {
    if {[dict size $trips] == 0} {
        error "no trips to compare"
    }
    set best ""
    dict for {corner value} $trips {
        set gap [nearer_gap $value $low $high]
        if {$best eq "" || $gap < [lindex $best 2]} {
            set best [list $corner $value $gap]
        }
    }
    return $best
}

# Return {corner value} of the largest value in a dict of corner and value.
proc largest {values} {
    if {[dict size $values] == 0} {
        error "no values to compare"
    }
    set best ""
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "'$value' at $corner, not a number"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $corner $value]
        }
    }
    return $best
}

# Margin in sigmas: a gap over a sigma.
proc margin_sigma {gap deviation} {
    if {![string is double -strict $deviation] || $deviation <= 0} {
        error "margin over a sigma of '$deviation'"
    }
    return [expr {$gap / $deviation}]
}

# Count the samples whose flag is 1; any flag but 0 or 1 is an error.
proc passing {flags} {
    set count 0
    foreach flag $flags {
        if {![string is double -strict $flag] || ($flag != 0 && $flag != 1)} {
            error "flag '$flag' is neither 0 nor 1"
        }
        if {$flag == 1} { incr count }
    }
    return $count
}

# Significant figures for a record.
proc figure {value {digits 4}} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format %.${digits}g $value]
}

# Read the keys of signoff/pending.
proc pending_keys {path} {
    set keys {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\S+)} $line -> key]} {
            lappend keys $key
        }
    }
    return $keys
}

# run a command with its output into log; returns {exit seconds}, exit -1 when no code was given
proc run_logged {command log} {
    set begin [clock seconds]
    set code [catch {exec {*}$command > $log 2>@1} message options]
    set exit 0
    if {$code} {
        set exit [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $exit]} { set exit -1 }
    }
    return [list $exit [expr {[clock seconds] - $begin}]]
}

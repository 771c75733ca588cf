# mismatch figures

# Return the bound KEY (min or max) of the row or goal NAME in a limits text.
proc limit_of {limits kind name key} {
    set field [expr {$kind eq "spec" ? "name" : "figure"}]
    foreach table [toml_tables $limits $kind] {
        if {[dict exists $table $field] && [dict get $table $field] eq $name} {
            if {![dict exists $table $key] || ![string is double -strict [dict get $table $key]]} {
                error "$kind $name has no numeric $key"
            }
            return [dict get $table $key]
        }
    }
    error "no $kind $name in the limits"
}

# Compute the record's figures from signoff's output folder SPEC (values.csv and the sample
# run folders) for CORNERS with COUNT samples each, against the bounds in LIMITS. Returns a
# dict: trips, res, tdyn, void and misses.
proc mismatch_summary {spec corners count limits} {
    set csv [file join $spec values.csv]
    set void {}
    set misses {}

    # samples of each bench at each corner
    set names {thresh {trip1_ua trip2_ua trip3_ua trip4_ua trip5_ua trip6_ua trip7_ua} reg {offset_mv} tdyn {tdyn_ok decide_us}}
    set runs [dict create]
    foreach {bench figures} $names {
        foreach corner $corners {
            lassign [sample_runs $spec $bench $corner $figures] good bad
            foreach reason $bad { lappend void "$bench $corner $reason" }
            set short [expr {$count - [llength $good] - [llength $bad]}]
            if {$short > 0} {
                lappend void "$bench $corner: $short of $count samples have no run folder"
            } elseif {$short < 0} {
                lappend void "$bench $corner: [expr {-$short}] run folders more than $count samples"
            }
            dict set runs $bench $corner $good
        }
    }

    # trips: nominal per corner, sigma per corner, gap to the nearer strap bound
    set trips [dict create]
    foreach index {1 2 3 4 5 6 7} {
        set low [limit_of $limits spec trip$index min]
        set high [limit_of $limits spec trip$index max]
        set bound [limit_of $limits spec trip${index}_sigma max]
        set goal [limit_of $limits goal margin${index}_sigma min]
        set nominal [dict create]
        foreach pair [csv_row_values $csv trip$index] {
            lassign $pair where value
            if {$where in $corners} { dict set nominal $where $value }
        }
        set sigmas [dict create]
        set each {}
        foreach corner $corners {
            if {![dict exists $nominal $corner]} {
                error "no nominal trip$index at $corner in $csv"
            }
            set column [sample_column [dict get $runs thresh $corner] trip${index}_ua]
            if {[llength $column] < 2} {
                error "fewer than two good thresh samples at $corner"
            }
            dict set sigmas $corner [sigma $column]
            lappend each [margin_sigma [nearer_gap [dict get $nominal $corner] $low $high] [dict get $sigmas $corner]]
        }
        lassign [worst_gap $nominal $low $high] worst_corner worst_trip gap
        lassign [largest $sigmas] sigma_corner sigma_worst
        set margin [margin_sigma $gap $sigma_worst]
        dict set trips $index [dict create low $low high $high bound $bound goal $goal \
            nominal $nominal sigma $sigmas worst_corner $worst_corner worst_trip $worst_trip gap $gap \
            sigma_corner $sigma_corner sigma_worst $sigma_worst margin $margin margin_each [tcl::mathfunc::min {*}$each]]
        dict for {corner value} $sigmas {
            if {$value > $bound} { lappend misses "trip${index}_sigma at $corner: [figure $value] uA, at most $bound" }
        }
        if {$margin < $goal} { lappend misses "margin${index}_sigma: [figure $margin 3], at least $goal" }
    }

    # RES window: systematic error at the corner plus three sigma of offset
    set res [dict create]
    set systematic [corner_worst_high [csv_row_values $csv res_error]]
    set window_bound [limit_of $limits goal res_window_mv max]
    set sigma_bound [limit_of $limits spec res_offset_sigma max]
    set sigmas [dict create]
    foreach corner $corners {
        if {![dict exists $systematic $corner]} {
            error "no res_error at $corner in $csv"
        }
        set column [sample_column [dict get $runs reg $corner] offset_mv]
        if {[llength $column] < 2} {
            error "fewer than two good reg samples at $corner"
        }
        set deviation [sigma $column]
        dict set sigmas $corner $deviation
        set window [expr {[dict get $systematic $corner] + 3 * $deviation}]
        dict set res corners $corner [dict create systematic [dict get $systematic $corner] sigma $deviation window $window]
        if {$deviation > $sigma_bound} { lappend misses "res_offset_sigma at $corner: [figure $deviation] mV, at most $sigma_bound" }
    }
    lassign [largest [dict filter $systematic script {corner value} {expr {$corner in $corners}}]] sys_corner sys_worst
    lassign [largest $sigmas] sig_corner sig_worst
    set window [expr {$sys_worst + 3 * $sig_worst}]
    dict set res goal [dict create systematic $sys_worst sys_corner $sys_corner sigma $sig_worst sigma_corner $sig_corner window $window bound $window_bound sigma_bound $sigma_bound]
    if {$window > $window_bound} { lappend misses "res_window_mv: [figure $window] mV, at most $window_bound" }

    # tdyn: samples with every decision right
    set tdyn [dict create]
    foreach corner $corners {
        set good [dict get $runs tdyn $corner]
        set flags [sample_column $good tdyn_ok]
        set right [passing $flags]
        set slowest [expr {[llength $good] ? [tcl::mathfunc::max {*}[sample_column $good decide_us]] : "none"}]
        dict set tdyn $corner [dict create right $right of $count slowest $slowest]
        if {$right < $count} { lappend misses "trip_dynamic_mismatch at $corner: $right of $count samples right" }
    }

    foreach reason $void { lappend misses "void: $reason" }
    return [dict create trips $trips res $res tdyn $tdyn void $void misses $misses]
}

# Write the figures of a summary as the record's tables.
proc mismatch_markdown {summary corners} {
    set md "## Trips\n\nSigma of each pin-referred trip over the samples at each corner (uA), and the margin in\n"
    append md "sigmas as the goals define it: the gap from the worst corner's trip to the nearer strap bound,\n"
    append md "over the largest of the three sigmas. The last column takes each corner's gap over its own sigma.\n\n"
    append md "| trip | strap bounds (uA) | [join [lmap corner $corners {string cat "sigma $corner"}] { | }] | worst trip (uA) | gap (uA) | margin (sigma) | least own-corner margin |\n"
    append md "|---|---|[string repeat ---| [llength $corners]]---|---|---|---|\n"
    dict for {index trip} [dict get $summary trips] {
        set cells {}
        foreach corner $corners {
            set value [figure [dict get $trip sigma $corner]]
            lappend cells [expr {[dict get $trip sigma $corner] > [dict get $trip bound] ? "**$value**" : $value}]
        }
        set margin [figure [dict get $trip margin] 3]
        if {[dict get $trip margin] < [dict get $trip goal]} { set margin "**$margin**" }
        append md "| trip$index | [dict get $trip low] .. [dict get $trip high] | [join $cells { | }] | [figure [dict get $trip worst_trip] 5] ([dict get $trip worst_corner]) | [figure [dict get $trip gap]] | $margin | [figure [dict get $trip margin_each] 3] |\n"
    }
    set least [tcl::mathfunc::min {*}[lmap {index trip} [dict get $summary trips] {dict get $trip margin}]]
    append md "\nEach sigma must be at most the specification's (max - min) / 10 and each margin at least 5;\n"
    append md "the least margin is [figure $least 3] sigmas against the stretch of 6. A bold figure misses.\n"

    append md "\n## RES window\n\nSystematic |V(RES) - VREF| (worst strap and VREF end, nominal run) plus three sigma of the\n"
    append md "offset at the 107 kOhm strap, in mV, against 14 mV.\n\n"
    append md "| corner | systematic | offset sigma | window |\n|---|---|---|---|\n"
    set res [dict get $summary res]
    foreach corner $corners {
        set row [dict get $res corners $corner]
        append md "| $corner | [figure [dict get $row systematic]] | [figure [dict get $row sigma]] | [figure [dict get $row window]] |\n"
    }
    set goal [dict get $res goal]
    set window [figure [dict get $goal window]]
    if {[dict get $goal window] > [dict get $goal bound]} { set window "**$window**" }
    append md "| goal (worst of each) | [figure [dict get $goal systematic]] ([dict get $goal sys_corner]) | [figure [dict get $goal sigma]] ([dict get $goal sigma_corner]) | $window |\n"

    append md "\n## Decisions in time\n\nSamples of tdyn in which every decision STEP clocks of a 5 % fast CLK after a DAC step was right, and the\n"
    append md "slowest fall of CMPL after a step over those samples.\n\n"
    append md "| corner | right | slowest decision (us) |\n|---|---|---|\n"
    dict for {corner row} [dict get $summary tdyn] {
        set right "[dict get $row right] of [dict get $row of]"
        if {[dict get $row right] < [dict get $row of]} { set right "**$right**" }
        append md "| $corner | $right | [figure [dict get $row slowest]] |\n"
    }

    append md "\n## Void samples\n\n"
    if {[llength [dict get $summary void]] == 0} {
        append md "None.\n"
    } else {
        foreach reason [dict get $summary void] { append md "- $reason\n" }
    }
    append md "\n## Misses\n\n"
    if {[llength [dict get $summary misses]] == 0} {
        append md "None.\n"
    } else {
        foreach miss [dict get $summary misses] { append md "- $miss\n" }
    }
    return $md
}

# logic bench runs

source [file join [file dirname [info script]] files.tcl]

namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # the benches, the figure each one counts and the lines that count it
    variable benches {
        strap_logic_tb failures FAIL
        strap_reset_tb x_outputs XOUT
    }
}

# Read the count named figure from a bench's log and exit code. Fails unless the bench ran to
# its end: no fatal or error line, exit 0, one summary line of whole numbers with checks above
# zero, a $finish after it, and as many marked lines as the count says.
proc logic::summary {text exit figure mark} {
    set trouble [regexp -all -inline -line {^(?!FAIL |XOUT |summary:).*(?:\m[Ee]rror\M|ERROR|FATAL|[Ff]atal|[Ss]egmentation|[Aa]bort|XXXX).*$} $text]
    if {[llength $trouble]} {
        error "the bench stopped: [string trim [lindex $trouble 0]]"
    }
    if {$exit != 0} {
        error "the bench exited with $exit"
    }
    set lines [regexp -all -inline -line {^summary:.*$} $text]
    if {[llength $lines] == 0} {
        error "no summary line"
    }
    if {[llength $lines] > 1} {
        error "[llength $lines] summary lines"
    }
    set words [lrange [lindex $lines 0] 1 end]
    if {[llength $words] % 2} {
        error "garbled summary: [lindex $lines 0]"
    }
    set counts [dict create]
    foreach {name value} $words {
        if {![regexp {^[a-z_]+$} $name] || ![regexp {^[0-9]+$} $value] || [dict exists $counts $name]} {
            error "garbled summary: [lindex $lines 0]"
        }
        dict set counts $name [scan $value %d]
    }
    foreach need [list checks $figure] {
        if {![dict exists $counts $need]} {
            error "the summary has no $need: [lindex $lines 0]"
        }
    }
    if {[dict get $counts checks] == 0} {
        error "the bench made no checks"
    }
    set after [string range $text [string first [lindex $lines 0] $text] end]
    if {![regexp -line {\$finish called} $after]} {
        error "no \$finish after the summary"
    }
    set marked [llength [regexp -all -inline -line "^$mark .*\$" $text]]
    if {$marked != [dict get $counts $figure]} {
        error "$figure is [dict get $counts $figure] but the log has $marked $mark lines"
    }
    return [dict get $counts $figure]
}

# Compile one bench around the sequencer and the model into folder; returns the image.
proc logic::compile {folder bench rtl model} {
    variable root
    set image [file join $folder $bench.vvp]
    file delete -force $image
    set source [file join $root benches logic $bench.sv]
    set code [catch {exec iverilog -g2012 -Wall -I [file join $root benches logic] -o $image $rtl $model $source 2>@1} message]
    write_text [file join $folder $bench.compile.log] $message
    if {$code || ![file exists $image]} {
        error "$bench does not compile: $message"
    }
    return $image
}

# Run a compiled bench with the model's parameter file; returns its exit code and log.
proc logic::simulate {folder image params} {
    set log [file join $folder [file rootname [file tail $image]].log]
    set code [catch {exec vvp -n $image +model_params=$params > $log 2>@1} message options]
    set exit 0
    if {$code} {
        set exit [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $exit]} {
            set exit -1
        }
    }
    set text [expr {[file exists $log] ? [read_text $log] : ""}]
    if {$code && $text eq ""} {
        set text $message
    }
    return [list $exit $text]
}

# Compile and run both benches; returns failures and x_outputs, or fails naming the bench.
proc logic::run {folder params {rtl ""} {model ""}} {
    variable root
    variable benches
    if {$rtl eq ""} { set rtl [file join $root rtl strap_ctrl.sv] }
    if {$model eq ""} { set model [file join $root model strap_model.sv] }
    foreach path [list $rtl $model $params] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }
    file mkdir $folder
    set counts [dict create]
    foreach {bench figure mark} $benches {
        set image [logic::compile $folder $bench $rtl $model]
        lassign [logic::simulate $folder $image $params] exit text
        if {[catch {logic::summary $text $exit $figure $mark} count]} {
            error "$bench: $count (see [file join $folder $bench.log])"
        }
        dict set counts $figure $count
    }
    return $counts
}

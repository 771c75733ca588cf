# model bench known answers: the model's equations, its trips, the block runs' parameters,
# the transistors' trips and agree_pct

source [file join $root tests measure lib bench.tcl]
source [file join $root tools model.tcl]
set cases [file join $root tests cases]

# ---- the model in Icarus: trips and start-up of a hand-computed case ----

# V(RES) = 1.4 V + 10 mV, ISNS = I / 20, IDREF 800 nA, offset +20 nA, bit 3 at 0.13 of IDREF:
#   trip = (800 nA x weight(code) + 20 nA) x 20, strap = 1.41 V / trip
#   code 7 (bits 0 1 2):  weight 0.109375, trip 2.150 uA, 655814 ohm
#   code 14 (bits 1 2 3): weight 0.22375,  trip 3.980 uA, 354271 ohm
#   code 152 (bits 3 4 7): weight 2.38,    trip 38.48 uA
# a factor of 2 in the sense ratio, or the offset's sign swapped (1.350 uA at code 7), or the
# regulator error's sign swapped (1.39 V, 646512 ohm) falls outside these tolerances.
# Start-up, V(RES) half way at 20 us (30.1 kOhm) and 30 us (1.21 MOhm), settled at 40 and 60 us:
# with the DAC at 0, cmpl rises once I(RES) passes 20 nA x 20 = 0.4 uA, at 0.342 us (30.1 kOhm),
# 1.423 us (107 kOhm, the half-way time 23.43 us between the ends in log strap) and 20.596 us
# (1.21 MOhm), each to the model's 10 ns decision step
puts "  running the model on hand-made parameters"
set folder [file join $work model_known]
set failed_run [catch {model::model_trips [file join $cases model_params_known.txt] $folder} trips]
result "model, hand-made parameters run" [expr {!$failed_run}] "($trips)"
if {!$failed_run} {
    set log [blocks::log $folder]
    set figures [blocks::figures $log]
    foreach {name want tolerance} {
        trip1_ua 2.150 0.001 trip2_ua 3.980 0.002 trip7_ua 38.48 0.02
        trip1_ohm 655814 100 trip2_ohm 354271 60
        ready1_us 0.342 0.012 ready2_us 1.423 0.012 ready3_us 20.596 0.012
    } {
        set got [expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}]
        result "model, $name = $want" [expr {[string is double -strict $got] && abs($got - $want) <= $tolerance}] \
            "(got $got)"
    }
}

# a parameter missing or a line that does not parse stops the model
foreach {file label} {model_params_no_idref.txt "IDREF missing" model_params_garbled.txt "a garbled bit weight"
        model_params_no_ready.txt "no ready point of the start-up"
        no_such_params.txt "no parameter file"} {
    set failed_run [catch {model::model_trips [file join $cases $file] [file join $work model_refused]} message]
    result "model, $label fails" [expr {$failed_run && [string match "*trips_tb failed*" $message]}] "($message)"
}

# ---- the block runs' parameter file ----

# Lay out the fake block logs of tests/cases/model_blocks.txt under DIR, each block's folder
# with its run.log, after MAP's replacements in the text.
proc fake_blocks {dir {map {}}} {
    global cases
    file delete -force $dir
    set fd [open [file join $cases model_blocks.txt] r]
    set text [string map $map [read $fd]]
    close $fd
    set out ""
    foreach line [split $text \n] {
        if {[regexp {^=== (\w+) ===$} $line -> block]} {
            if {$out ne ""} { close $out }
            file mkdir [file join $dir $block]
            set out [open [file join $dir $block run.log] w]
        } elseif {$out ne ""} {
            puts $out $line
        }
    }
    if {$out ne ""} { close $out }
}

# the parameters as written: offset from the first code (0.5 nA, not the others' 0.9 .. 3.4),
# IDREF, bit 7's weight, both start-up delays, every table line
puts "  collecting fake block runs"
set dir [file join $work model_blocks]
fake_blocks $dir
if {[catch {blocks::collect $dir} path]} {
    result "blocks, fake runs collected" 0 "($path)"
} else {
    set fd [open $path r]
    set text [read $fd]
    close $fd
    foreach {pattern label} {
        {^cmp_offset_na 0.5$} "offset of the first code, 0.5 nA"
        {^idref_na 1001.5$} "IDREF 1001.5 nA"
        {^bit_weight 7 2.014$} "bit 7 weight 2.014"
        {^startup_rise 30100 1 63.5$} "ready 63.5 us at 30.1 kOhm"
        {^startup_rise 1.21e\+06 1 38.5$} "ready 38.5 us at 1.21 MOhm"
        {^startup_rise 30100 0.5 12.5$} "half way 12.5 us at 30.1 kOhm"
        {^startup_rise 1.21e\+06 0.9 17.4$} "90 % 17.4 us at 1.21 MOhm"
        {^reg_error 46.5 0.84$} "reg error 0.84 mV at 46.5 uA"
        {^sense_ratio 48 0.06247$} "sense ratio 0.06247 at 48 uA"
    } {
        result "blocks, $label" [regexp -line $pattern $text]
    }
    result "blocks, 8 + 13 + 8 table lines" [expr {[regexp -all -line {^(reg_error|sense_ratio|bit_weight) } $text] == 29}]
}

# a missing or garbled figure, or a failed run, stops the parameter file
foreach {map label expect} {
    {"bit3_weight = 0.125375\n" ""} "a bit weight missing" "printed no bit3_weight"
    {"cmp4_offset_na = 1.8" "cmp4_offset_na = -nan"} "a garbled offset at code 41" "garbled cmp4_offset_na"
    {"sense7_ua = 10" "sense7_ua = 1O"} "a garbled pin current" "garbled sense7_ua"
    {"startup2_us = 38.5" "Error: measure t_last failed"} "a failed start-up measure" "startup run failed"
    {"startup1_f90_us = 21.0\n" ""} "a start-up point missing" "printed no startup1_f90_us"
} {
    fake_blocks $dir $map
    set failed_run [catch {blocks::collect $dir} message]
    result "blocks, $label fails" [expr {$failed_run && [string match "*$expect*" $message]}] "($message)"
}
fake_blocks $dir
file delete -force [file join $dir idac]
set failed_run [catch {blocks::collect $dir} message]
result "blocks, the idac run missing fails" [expr {$failed_run && [string match "*no run of idac*" $message]}] "($message)"

# ---- agree_pct: the worst of seven, either order and either sign ----

set transistors {1.75 3.5 6.0 10.25 16.25 25.0 38.0}
foreach {errors want label} {
    {2.0 -1.0 0.5 0 0 0 0.1} 2.0 "worst first"
    {0.1 0 0 0 0.5 -1.0 2.0} 2.0 "worst last"
    {0.1 0 0 0 0.5 1.0 -2.5} 2.5 "worst last, model low"
} {
    set model {}
    foreach t $transistors e $errors {
        lappend model [expr {$t * (1 + $e / 100.0)}]
    }
    set got [model::agree $model $transistors]
    result "agree_pct, $label = $want" [expr {abs($got - $want) < 1e-9}] "(got $got)"
}
set failed_run [catch {model::agree {1.75 3.5 6.0 10.25 16.25 25.0} $transistors} message]
result "agree_pct, six model trips fail" $failed_run "($message)"
set failed_run [catch {model::trips "trip1_ua = 1.7\ntrip2_ua = 3.5\ntrip3_ua = 6,0" "a fake"} message]
result "agree_pct, a garbled trip fails" [expr {$failed_run && [string match "*garbled trip3_ua*" $message]}] "($message)"

# ---- the transistors' trips, by the thresh deck's method, on its fake comparator ----

# the comparator fake trips at 0.275 uA x code: 1.925 3.850 6.600 11.275 17.875 27.500 41.800 uA
set header [file join $work model_header.spice]
set fd [open $header w]
foreach {lib section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ cornerDIO.lib dio_tt} {
    puts $fd ".lib [file join $kit models $lib] $section"
}
puts $fd ".temp 27\n.option [spice_options]\n.param vdd=3.3\n.param vddl=1.2"
close $fd
set cells [file join $work model_cells.spice]
set fd [open $cells w]
puts $fd "* no cells: the fake holds the analog"
close $fd
set saved [array get ::env SIGNOFF_*]
set ::env(SIGNOFF_HEADER) $header
set ::env(SIGNOFF_NETLIST) $cells

# Run the transistors' trips on the fake FILE (named label) and check each against per_code x
# its threshold code, within 0.2 %.
proc fake_trips {label file per_code} {
    global work cases
    puts "  running the transistors' trips on the $label"
    set failed_run [catch {model::transistor_trips [file join $work model_thresh] [file join $cases $file]} trips]
    result "transistor trips, $label runs" [expr {!$failed_run}] "($trips)"
    if {!$failed_run} {
        foreach code {7 14 24 41 65 100 152} got $trips {
            set want [expr {$per_code * $code}]
            result [format "transistor trips, %s, code %d = %.3f uA" $label $code $want] \
                [expr {abs($got - $want) <= 0.002 * $want}] "(got $got)"
        }
    }
}
fake_trips "comparator fake" thresh_comparator.spice 0.275

# a comparator that trips at 0.6 x code x 0.25 uA (as a DAC bit drawn at half its units would
# move a trip): 1.050 2.100 3.600 6.150 9.750 15.000 22.800 uA, found by the wide search
fake_trips "comparator fake that trips low" model_thresh_low.spice 0.15
set failed_run [catch {model::transistor_trips [file join $work model_thresh] [file join $cases thresh_stuck.spice]} message]
result "transistor trips, no crossing at code 41 fails" $failed_run "($message)"
set failed_run [catch {model::transistor_trips [file join $work model_thresh] [file join $cases no_such_netlist.spice]} message]
result "transistor trips, a missing netlist fails" $failed_run "($message)"

# a run without signoff's header fails
unset ::env(SIGNOFF_HEADER)
set failed_run [catch {model::transistor_trips [file join $work model_thresh] [file join $cases thresh_comparator.spice]} message]
result "transistor trips, no header fails" [expr {$failed_run && [string match "*SIGNOFF_HEADER*" $message]}] "($message)"
unset ::env(SIGNOFF_NETLIST)
array set ::env $saved

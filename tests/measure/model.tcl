# model bench known answers: the model's equations, its trips, the block runs' parameters,
# the transistors' trips and agree_pct

source [file join $root tests measure lib bench.tcl]
source [file join $root tools model.tcl]
set cases [file join $root tests cases]

# ---- the model in Icarus: trips and start-up of a hand-computed case ----

# V(RES) = 1.4 V + 10 mV, ISNS = I / 20, IDREF 800 nA, IDAC leaking 4 nA, bit 3 at 0.13 of IDREF,
# offset 20 nA at IDAC 100 nA and below, 40 nA at 1000 nA and above, in log IDAC between:
#   IDAC = 800 nA x weight(code) + 4 nA, trip = (IDAC + offset(IDAC)) x 20, strap = 1.41 V / trip
#   code 7 (bits 0 1 2):  weight 0.109375, IDAC 91.5 nA, offset 20 nA, trip 2.230 uA, 632287 ohm
#   code 14 (bits 1 2 3): weight 0.22375, IDAC 183 nA, offset 20 + 20 log10(1.83) = 25.249 nA,
#                         trip 4.16498 uA, 338537 ohm
#   code 41 (bits 0 3 5): weight 0.645625, IDAC 520.5 nA, offset 34.328 nA, trip 11.0966 uA
#   code 152 (bits 3 4 7): weight 2.38, IDAC 1908 nA, offset 40 nA (held), trip 38.96 uA
# a factor of 2 in the sense ratio, the offset's sign swapped (1.430 uA at code 7), the leakage
# left out (2.150 uA at code 7), doubled (2.310) or of the other sign (2.070), one offset for all
# codes (4.060 uA at code 14), the offset interpolated in IDAC, not its log (4.097 uA), or carried
# on past the table's end (39.07 uA at code 152), or the regulator error's sign swapped (1.39 V, 623318
# ohm) falls outside these tolerances.
# Start-up, V(RES) half way at 20 us (30.1 kOhm) and 30 us (1.21 MOhm), 23.434 us at 107 kOhm
# (log strap); with the DAC at 0 cmpl rises once I(RES) passes (4 + 20 nA) x 20 = 0.48 uA, where
# I(RES) = 1.41 V / R x (t + R x 10 pF) x slope, slope 0.5 / the half-way time:
#   30.1 kOhm: 0.10887 us, 107 kOhm: 0.63716 us, 1.21 MOhm: 12.6149 us
# each to the model's 10 ns decision step; without the load's charge 0.410, 1.707 and 24.715 us,
# with it twice 0, 0 and 0.515 us, with it of the other sign 0.711, 2.777 and 36.8 us.
# RES is ready 130 us after ENA at 30.1 kOhm, later than at 1.21 MOhm (60 us): the bisection
# starts 1 us after the later, 131 us, and so in the mirror set, ready at 40 and 130 us.
puts "  running the model on hand-made parameters"
set folder [file join $work model_known]
set failed_run [catch {model::model_trips [file join $cases model_params_known.txt] $folder} trips]
result "model, hand-made parameters run" [expr {!$failed_run}] "($trips)"
if {!$failed_run} {
    set log [blocks::log $folder]
    set figures [blocks::figures $log]
    foreach {name want tolerance} {
        bisect_us 131.0 0.0005
        trip1_ua 2.230 0.001 trip2_ua 4.16498 0.002 trip4_ua 11.0966 0.002 trip7_ua 38.96 0.02
        trip1_ohm 632287 100 trip2_ohm 338537 60
        ready1_us 0.110 0.012 ready2_us 0.640 0.012 ready3_us 12.620 0.012
    } {
        set got [expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}]
        result "model, $name = $want" [expr {[string is double -strict $got] && abs($got - $want) <= $tolerance}] \
            "(got $got)"
    }
}
set failed_run [catch {model::model_trips [file join $cases model_params_mirror.txt] [file join $work model_mirror]} trips]
result "model, hand-made parameters with the strap ends' ready times swapped run" [expr {!$failed_run}] "($trips)"
if {!$failed_run} {
    set figures [blocks::figures [blocks::log [file join $work model_mirror]]]
    foreach {name want tolerance} {bisect_us 131.0 0.0005 trip1_ua 2.230 0.001 trip7_ua 38.96 0.02} {
        set got [expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}]
        result "model, swapped ready times, $name = $want" \
            [expr {[string is double -strict $got] && abs($got - $want) <= $tolerance}] "(got $got)"
    }
}

# the bisection stops when RES is not ready at either strap end: 100 us after ENA, the 30.1 kOhm
# end of the known set (130 us) and the 1.21 MOhm end of the mirror set (130 us) are not
set vvp [file join $work model_known trips_tb.vvp]
foreach {file end} {model_params_known.txt 30100 model_params_mirror.txt 1.21e+06} {
    set failed_run [catch {exec vvp -n $vvp +model_params=[file join $cases $file] +wait_us=100 2>@1} message]
    result "model, bisection 100 us after ENA with RES ready at 130 us at $end ohm fails" \
        [expr {$failed_run && [string match "*RES not ready at $end ohm*" $message]}] "($message)"
}

# a parameter missing or a line that does not parse stops the model, with its reason
foreach {file label expect} {
    model_params_no_idref.txt "IDREF missing" "no idref_na"
    model_params_garbled.txt "a garbled bit weight" "does not parse: bit_weight 5 0.5.1"
    model_params_no_ready.txt "no ready point of the start-up" "no startup_rise of fraction 1"
    model_params_no_leak.txt "the DAC's leakage missing" "no idac_leak_na"
    model_params_no_cload.txt "the start-up load missing" "no startup_cload_pf"
    model_params_one_offset.txt "an offset without its IDAC" "does not parse: cmp_offset_na 20"
    no_such_params.txt "no parameter file" "cannot open parameter file"
} {
    set folder [file join $work model_refused]
    set failed_run [catch {model::model_trips [file join $cases $file] $folder} message]
    set log [expr {[file exists [file join $folder run.log]] ? [blocks::log $folder] : ""}]
    result "model, $label fails" [expr {$failed_run && [string match "*trips_tb failed*" $message]
        && [string match "*$expect*" $log]}] "($message)"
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

# the parameters as written: the offset at each code against its IDAC (0.5 nA at 109.375 nA to
# 3.4 nA at 2375 nA), IDREF, the DAC's leakage, bit 7's weight, both start-up delays, the start-up
# load, every table line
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
        {^cmp_offset_na 109.375 0.5$} "offset 0.5 nA at code 7, IDAC 109.375 nA"
        {^cmp_offset_na 640.625 1.8$} "offset 1.8 nA at code 41, IDAC 640.625 nA"
        {^cmp_offset_na 2375 3.4$} "offset 3.4 nA at code 152, IDAC 2375 nA"
        {^idref_na 1001.5$} "IDREF 1001.5 nA"
        {^idac_leak_na 0.0125$} "DAC leakage 0.0125 nA"
        {^startup_cload_pf 100$} "start-up load 100 pF"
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
    result "blocks, 8 + 13 + 8 + 7 table lines" \
        [expr {[regexp -all -line {^(reg_error|sense_ratio|bit_weight|cmp_offset_na) } $text] == 36}]
    result "blocks, one leakage, one IDREF, one load" [expr {[regexp -all -line {^idac_leak_na } $text] == 1
        && [regexp -all -line {^idref_na } $text] == 1 && [regexp -all -line {^startup_cload_pf } $text] == 1}]

    # the model reads what blocks writes: the bisection starts 1 us after the later ready time,
    # 63.5 us at 30.1 kOhm (not 38.5 us at 1.21 MOhm)
    set failed_run [catch {model::model_trips $path [file join $work model_on_blocks]} trips]
    result "model, on the fake runs' parameters, runs" [expr {!$failed_run}] "($trips)"
    if {!$failed_run} {
        set figures [blocks::figures [blocks::log [file join $work model_on_blocks]]]
        set got [expr {[dict exists $figures bisect_us] ? [dict get $figures bisect_us] : "none"}]
        result "model, on the fake runs' parameters, bisect_us = 64.5" \
            [expr {[string is double -strict $got] && abs($got - 64.5) <= 0.0005}] "(got $got)"
    }
}

# a missing or garbled figure, or a failed run, stops the parameter file
foreach {map label expect} {
    {"bit3_weight = 0.125375\n" ""} "a bit weight missing" "printed no bit3_weight"
    {"cmp4_offset_na = 1.8" "cmp4_offset_na = -nan"} "a garbled offset at code 41" "garbled cmp4_offset_na"
    {"sense7_ua = 10" "sense7_ua = 1O"} "a garbled pin current" "garbled sense7_ua"
    {"startup2_us = 38.5" "Error: measure t_last failed"} "a failed start-up measure" "startup run failed"
    {"startup1_f90_us = 21.0\n" ""} "a start-up point missing" "printed no startup1_f90_us"
    {"leak_na = 0.0125\n" ""} "the DAC's leakage missing" "printed no leak_na"
    {"leak_na = 0.0125" "leak_na = 0.0125e"} "a garbled DAC leakage" "garbled leak_na"
    {"cmp3_idac_na = 375.000" "cmp3_idac_na = 375..000"} "a garbled IDAC at code 24" "garbled cmp3_idac_na"
    {"cmp2_idac_na = 218.750" "cmp2_idac_na = -218.750"} "a negative IDAC at code 14" "IDAC = -218.750 nA at threshold 2"
    {"cmp6_idac_na = 1562.500\n" ""} "an IDAC missing at code 100" "printed no cmp6_idac_na"
    {"startup_cload_pf = 100\n" ""} "the start-up load missing" "printed no startup_cload_pf"
    {"startup_cload_pf = 100" "startup_cload_pf = nan"} "a garbled start-up load" "garbled startup_cload_pf"
    {"startup_cload_pf = 100" "startup_cload_pf = -100"} "a negative start-up load" "a load of -100 pF"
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

# two runs side by side (as blocks::run starts the block decks): the one that fails is told
# apart, and the other still ends with its figure
foreach {name text} {blocks_ok "side by side, a good run\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho side = 1\n.endc\n.end"
                     blocks_bad "side by side, a run without its netlist\n.include no_such_file.spice\n.end"} {
    set fd [open [file join $work $name.sp] w]
    puts $fd [subst -nocommands -novariables $text]
    close $fd
}
set ok [blocks::start [file join $work blocks_ok.sp] [file join $work blocks_ok]]
set bad [blocks::start [file join $work blocks_bad.sp] [file join $work blocks_bad]]
result "blocks side by side, the failed run fails" \
    [catch {blocks::finish $bad blocks_bad.sp [file join $work blocks_bad]}]
result "blocks side by side, the other run ends with its figure" \
    [expr {![catch {blocks::finish $ok blocks_ok.sp [file join $work blocks_ok]}]
        && [regexp -line {^side = 1$} [blocks::log [file join $work blocks_ok]]]}]

# a run without signoff's header fails
unset ::env(SIGNOFF_HEADER)
set failed_run [catch {model::transistor_trips [file join $work model_thresh] [file join $cases thresh_comparator.spice]} message]
result "transistor trips, no header fails" [expr {$failed_run && [string match "*SIGNOFF_HEADER*" $message]}] "($message)"
unset ::env(SIGNOFF_NETLIST)
array set ::env $saved

# logic bench known answers

source [file join $root tools lib logic.tcl]
set cases [file join $root tests cases]
set ideal [file join $cases strap_model_ideal.sv]
set typed [file join $cases logic_params.txt]

# Parse text as a bench log; returns the count or "error: MESSAGE".
proc parsed {text exit figure mark} {
    if {[catch {logic::summary $text $exit $figure $mark} count]} {
        return "error: $count"
    }
    return $count
}

# Check that a parse fails with a message that names the trouble.
proc parse_fails {label text exit figure mark pattern} {
    set got [parsed $text $exit $figure $mark]
    result "$label fails" [string match "error: $pattern" $got] "(got '$got')"
}

# summaries with known counts, and logs that must fail
puts "  parser"
set counts [read_text [file join $cases logic_counts.log]]
set reset [read_text [file join $cases logic_reset_counts.log]]
set got [parsed $counts 0 failures FAIL]
result "three failures read as 3" [expr {$got eq "3"}] "(got '$got')"
set got [parsed $reset 0 x_outputs XOUT]
result "four unknown outputs read as 4" [expr {$got eq "4"}] "(got '$got')"
parse_fails "a clean log with exit 1" $counts 1 failures FAIL "*exited with 1*"
parse_fails "a log with no summary" [read_text [file join $cases logic_no_summary.log]] 0 failures FAIL "no summary*"
parse_fails "a garbled count" [read_text [file join $cases logic_garbled.log]] 0 failures FAIL "garbled*"
parse_fails "a crash" [read_text [file join $cases logic_crash.log]] 1 failures FAIL "*stopped: FATAL*"
parse_fails "a fatal line with exit 0" [read_text [file join $cases logic_crash.log]] 0 failures FAIL "*stopped: FATAL*"
parse_fails "a count below its FAIL lines" [string map {"failures 3" "failures 2"} $counts] 0 failures FAIL "*log has 3 FAIL*"
parse_fails "a count above its XOUT lines" [string map {"x_outputs 4" "x_outputs 8"} $reset] 0 x_outputs XOUT "*log has 4 XOUT*"
parse_fails "a summary without its \$finish" [lindex [split $counts \$] 0] 0 failures FAIL "no \$finish*"
parse_fails "two summaries" "$counts$counts" 0 failures FAIL "2 summary lines*"
parse_fails "no checks" [string map {"checks 21" "checks 0"} $counts] 0 failures FAIL "*no checks*"
parse_fails "the reset log read for failures" $reset 0 failures FAIL "*has no failures*"
parse_fails "a runtime error line" "%load/v error: Net arg not a signal?\n$counts" 0 failures FAIL "*stopped*"

# Run both benches on rtl with the model; returns the counts or "error: MESSAGE".
proc bench_counts {name params rtl model} {
    global work
    if {[catch {logic::run [file join $work logic $name] $params $rtl $model} counts]} {
        return "error: $counts"
    }
    return $counts
}

# Check one count of a bench run.
proc count_is {label counts figure want args} {
    global misses
    set good [expr {![string match "error:*" $counts] && [dict get $counts $figure] == $want}]
    set detail "(got $counts)"
    if {!$good && ![string match "error:*" $counts] && [dict exists $args -miss]} {
        lappend misses "$label: $figure $detail; [dict get $args -miss]"
        puts "  miss  $label: $figure $detail"
        return
    }
    result "$label: $figure = $want" $good $detail
}

# the sequencer with an ideal comparator: no failure and no unknown output
puts "  logic bench and reset test in Icarus"
set rtl [file join $root rtl strap_ctrl.sv]
set counts [bench_counts ideal $typed $rtl $ideal]
count_is "sequencer, ideal model" $counts failures 0
count_is "sequencer, ideal model" $counts x_outputs 0

# the planted fault never decides threshold 1: the six 549 kOhm cases read 0 and stop one step
# early (12), the seven 1210 kOhm conversions stop early (7), and of the cases with CMPL high
# over one edge, the one at threshold 1 reads 0 early (2) and the seven that read 0 stop early (7)
set copy [file join $work logic fault]
file delete -force $copy
file mkdir [file join $copy rtl]
file copy [file join $root rtl strap_ctrl.sv] [file join $copy rtl]
if {[catch {exec patch -d $copy -p1 -i [file join $root tests faults last_threshold.patch] 2>@1} message]} {
    result "last_threshold patch applies" 0 "($message)"
} else {
    set counts [bench_counts fault $typed [file join $copy rtl strap_ctrl.sv] $ideal]
    count_is "sequencer that never decides threshold 1" $counts failures 28
}

# the DAC left out of the asynchronous clear: unknown from EN's fall after power-up until
# the third edge after EN rises, at 9 samples
set unreset [file join $work logic unreset_ctrl.sv]
set text [read_text $rtl]
set cleared "done  <= 1'b0;\n      dac   <= '0;\n"
if {[string first $cleared $text] < 0} {
    result "DAC clear found in the sequencer" 0
} else {
    write_text $unreset [string map [list $cleared "done  <= 1'b0;\n"] $text]
    set counts [bench_counts unreset $typed $unreset $ideal]
    count_is "sequencer without the DAC clear" $counts x_outputs 9
}

# CMPL sampled one clock after the DAC moves, as a sequencer without the pipelined decision
# would: every conversion stops two edges early, and the slow comparator of the ideal model
# reads low where it should read high; the bench must fail
set early [file join $work logic early_ctrl.sv]
set counting "            count <= count - 1'b1;\n"
set tagged "            sampled       <= 1'b1;\n            sampled_index <= index;\n            index         <= index - 1'b1;\n"
if {[string first $counting $text] < 0 || [string first $tagged $text] < 0} {
    result "sampling edge found in the sequencer" 0
} else {
    set moved [string map [list $tagged "            index         <= index - 1'b1;\n"] $text]
    set moved [string map [list $counting "$counting            if (count == 2 && index != 3'd0) begin\n              sampled       <= 1'b1;\n              sampled_index <= index;\n            end\n"] $moved]
    write_text $early $moved
    set counts [bench_counts early $typed $early $ideal]
    set good [expr {![string match "error:*" $counts] && [dict get $counts failures] > 0}]
    result "sequencer sampling one clock after the DAC moves fails" $good "(got $counts)"
}

# the model with the typed-in parameters
set model [file join $root model strap_model.sv]
set counts [bench_counts model $typed $rtl $model]
count_is "sequencer and model, typed parameters" $counts failures 0
count_is "sequencer and model, typed parameters" $counts x_outputs 0

# a missing parameter file, and one without IDREF, must fail
set got [bench_counts no_params [file join $work logic no_such_params.txt] $rtl $model]
result "a missing parameter file fails" [string match "error:*is missing*" $got] "(got $got)"
set short [file join $work logic params_no_idref.txt]
write_text $short [regsub -all -line {^idref_na.*$} [read_text $typed] ""]
set got [bench_counts no_idref $short $rtl $model]
result "a parameter file without idref_na fails" [string match "error:*stopped*" $got] "(got $got)"

# the command bench refuses to run outside signoff
set saved [array get ::env SIGNOFF_*]
foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
set code [catch {exec tclsh [file join $root tools logic.tcl] 2>@1} out]
array set ::env $saved
result "logic without SIGNOFF_DIR fails" [expr {$code == 1 && [string match "*SIGNOFF_DIR*" $out]}] "(exit $code: $out)"

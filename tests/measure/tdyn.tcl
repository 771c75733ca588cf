# tdyn bench known answers

source [file join $root tests measure lib bench.tcl]
set cases [file join $root tests cases]

# Return the fall times that the bench prints, as a dict of threshold and microseconds.
proc tdyn_falls {run} {
    set falls [dict create]
    foreach line [split [dict get $run log] \n] {
        if {[regexp {^threshold (\d) below: CMPL falls (\S+) us after the step$} $line -> index time]} {
            dict set falls $index $time
        }
    }
    return $falls
}

# Return the wrong decisions that the bench prints, each as threshold, pin current and CMPL.
proc tdyn_wrong {run} {
    set wrong {}
    foreach line [split [dict get $run log] \n] {
        if {[regexp {^threshold (\d), pin (\S+) A: CMPL (\S+) V at the decision, wrong$} $line -> index pin level]} {
            lappend wrong [list $index $pin $level]
        }
    }
    return $wrong
}

# Check the bench's fall after the step at each threshold from 2 to 7 against tau ln 2.
proc tdyn_check_falls {run label want} {
    set falls [tdyn_falls $run]
    foreach index {2 3 4 5 6 7} time $want {
        set got [expr {[dict exists $falls $index] ? [dict get $falls $index] : ""}]
        result "$label, threshold $index falls in $time us" \
            [expr {[string is double -strict $got] && abs($got - $time) <= 0.005}] "(got '$got')"
    }
}

# The fakes aim CMPL at VDDL while I(RES) / 16 > 15.625 nA x code and settle on the aim
# with a time constant tau. The bits cross VDDL/2 at 1.001 us, so CMPL falls to VDDL/2 at
# 1.001 us + tau ln 2 and the bench prints 0.001 + tau ln 2 us. The pin currents sit 20 %
# and more from the trips at 0.25 uA x code, so every decision is right when tau is short.

# run tau = 14 us / code, the slowest first (threshold 2, code 14)
#   falls at thresholds 2 .. 7 (codes 14 24 41 65 100 152), 0.001 + 14 ln 2 / code:
#   0.694147 0.405336 0.237684 0.150293 0.098041 0.064843 us
puts "  running tdyn with the slowest decision at threshold 2"
set run [bench_run tdyn tdyn_early -fake [file join $cases tdyn_comparator.spice]]
known $run "tdyn, slowest first" decide_us 0.694147 0.005
known $run "tdyn, slowest first" tdyn_ok 1 0
tdyn_check_falls $run "tdyn, tau 14 us / code" {0.694147 0.405336 0.237684 0.150293 0.098041 0.064843}
result "tdyn, slowest first: no wrong decision" [expr {[llength [tdyn_wrong $run]] == 0}] "([tdyn_wrong $run])"

# run tau = 1.5 us x code / 152, the slowest last (threshold 7, code 152)
#   falls 0.001 + 1.5 ln 2 x code / 152: 0.096764 0.165166 0.281451 0.445617 0.685027 1.040721 us
puts "  running tdyn with the slowest decision at threshold 7"
set run [bench_run tdyn tdyn_late -fake [file join $cases tdyn_late.spice]]
known $run "tdyn, slowest last" decide_us 1.040721 0.005
known $run "tdyn, slowest last" tdyn_ok 1 0
tdyn_check_falls $run "tdyn, tau 1.5 us x code / 152" {0.096764 0.165166 0.281451 0.445617 0.685027 1.040721}

# run tau = 4.5 us at code 41, 0.2 us elsewhere: threshold 4, below, is still high at 3.95 us
#   CMPL = 1.2 V x exp(-(3.95 - 1.001) / 4.5) = 0.623123 V, above VDDL/2, a wrong 1
#   decide_us = 0.001 + 4.5 ln 2 = 3.120162 (CMPL crosses at 4.12 us, inside the run)
puts "  running tdyn with a comparator too slow at threshold 4"
set run [bench_run tdyn tdyn_slow -fake [file join $cases tdyn_slow.spice]]
known $run "tdyn, slow at threshold 4" tdyn_ok 0 0
known $run "tdyn, slow at threshold 4" decide_us 3.120162 0.005
set wrong [tdyn_wrong $run]
lassign [lindex $wrong 0] index pin level
result "tdyn, slow at threshold 4: the one wrong decision, 8.2898 uA at 0.6231 V" \
    [expr {[llength $wrong] == 1 && $index == 4 && abs($pin - 8.2898e-6) < 1e-10 && abs($level - 0.623123) < 0.002}] \
    "(got '$wrong')"

# run a comparator of the wrong polarity: all 14 decisions wrong, and no fall to time
puts "  running tdyn with an inverted comparator"
set run [bench_run tdyn tdyn_inverted -fake [file join $cases tdyn_inverted.spice]]
set figures [dict get $run figures]
result "tdyn, inverted comparator: tdyn_ok is not 1" \
    [expr {![dict exists $figures tdyn_ok] || [dict get $figures tdyn_ok] == 0}] "(got [dict get $run figures])"
result "tdyn, inverted comparator: 14 wrong decisions" [expr {[llength [tdyn_wrong $run]] == 14}] \
    "(got [llength [tdyn_wrong $run]])"
refused $run "tdyn, inverted comparator, no fall" {decide_us}

# run without the analog netlist
puts "  running tdyn with a missing netlist"
set run [bench_run tdyn tdyn_missing -fake [file join $cases no_such_netlist.spice]]
refused $run "tdyn, missing netlist" {decide_us tdyn_ok}

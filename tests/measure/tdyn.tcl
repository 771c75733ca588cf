# tdyn bench known answers

source [file join $root tests measure lib bench.tcl]
set cases [file join $root tests cases]

# Return the rise times that the bench prints, as a dict of threshold and microseconds.
proc tdyn_rises {run} {
    set rises [dict create]
    foreach line [split [dict get $run log] \n] {
        if {[regexp {^threshold (\d) above: CMPL rises (\S+) us after the step$} $line -> index time]} {
            dict set rises $index $time
        }
    }
    return $rises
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

# Check the bench's rise after the step at each threshold from 1 to 6 against tau ln 2.
proc tdyn_check_rises {run label want} {
    set rises [tdyn_rises $run]
    foreach index {1 2 3 4 5 6} time $want {
        set got [expr {[dict exists $rises $index] ? [dict get $rises $index] : ""}]
        result "$label, threshold $index rises in $time us" \
            [expr {[string is double -strict $got] && abs($got - $time) <= 0.005}] "(got '$got')"
    }
}

# The fakes aim CMPL at VDDL while I(RES) / 16 > 15.625 nA x code and settle on the aim
# with a time constant tau. The DAC steps down at 1 us and its bits cross VDDL/2 at 1.001 us, so
# above a threshold CMPL rises to VDDL/2 at 1.001 us + tau ln 2 and the bench prints
# 0.001 + tau ln 2 us. The pin currents sit 20 % and more from the trips at 0.25 uA x code, so
# every decision is right when tau is short. The decision is 3 clocks of 0.952 us after the
# step, at 3.856 us.

# run tau = 14 us / code, the slowest at threshold 1 (code 7), the last in the search
#   rises at thresholds 1 .. 6 (codes 7 14 24 41 65 100), 0.001 + 14 ln 2 / code:
#   1.387294 0.694147 0.405336 0.237684 0.150293 0.098041 us
puts "  running tdyn with the slowest decision at threshold 1"
set run [bench_run tdyn tdyn_early -fake [file join $cases tdyn_comparator.spice]]
known $run "tdyn, slowest at threshold 1" decide_us 1.387294 0.005
known $run "tdyn, slowest at threshold 1" tdyn_ok 1 0
tdyn_check_rises $run "tdyn, tau 14 us / code" {1.387294 0.694147 0.405336 0.237684 0.150293 0.098041}
result "tdyn, slowest at threshold 1: no wrong decision" [expr {[llength [tdyn_wrong $run]] == 0}] "([tdyn_wrong $run])"

# run tau = 1.5 us x code / 152, the slowest at threshold 6 (code 100), the first stepped
#   rises 0.001 + 1.5 ln 2 x code / 152: 0.048882 0.096764 0.165166 0.281451 0.445617 0.685027 us
puts "  running tdyn with the slowest decision at threshold 6"
set run [bench_run tdyn tdyn_late -fake [file join $cases tdyn_late.spice]]
known $run "tdyn, slowest at threshold 6" decide_us 0.685027 0.005
known $run "tdyn, slowest at threshold 6" tdyn_ok 1 0
tdyn_check_rises $run "tdyn, tau 1.5 us x code / 152" {0.048882 0.096764 0.165166 0.281451 0.445617 0.685027}

# run tau = 4.5 us at code 41, 0.2 us elsewhere: threshold 4, above, is still low at 3.856 us
#   CMPL = 1.2 V x (1 - exp(-(3.856 - 1.001) / 4.5)) = 0.563724 V, below VDDL/2, a wrong 0
#   decide_us = 0.001 + 4.5 ln 2 = 3.120162 (CMPL crosses at 4.121 us, inside the run to 4.206 us)
puts "  running tdyn with a comparator too slow at threshold 4"
set run [bench_run tdyn tdyn_slow -fake [file join $cases tdyn_slow.spice]]
known $run "tdyn, slow at threshold 4" tdyn_ok 0 0
known $run "tdyn, slow at threshold 4" decide_us 3.120162 0.005
set wrong [tdyn_wrong $run]
lassign [lindex $wrong 0] index pin level
result "tdyn, slow at threshold 4: the one wrong decision, 12.6955 uA at 0.5637 V" \
    [expr {[llength $wrong] == 1 && $index == 4 && abs($pin - 12.6955e-6) < 1e-10 && abs($level - 0.563724) < 0.002}] \
    "(got '$wrong')"

# run the same slow comparator with STEP 4 at 1 MHz: the decision moves to 5 us, where
#   CMPL = 1.2 V x (1 - exp(-(5 - 1.001) / 4.5)) = 0.706556 V, above VDDL/2, right
puts "  running tdyn with the slow comparator and STEP 4 at 1 MHz"
set run [bench_run tdyn tdyn_slow_step4 -fake [file join $cases tdyn_slow.spice] -params {step 4 tclk 1u}]
known $run "tdyn, slow at threshold 4, STEP 4 at 1 MHz" tdyn_ok 1 0
known $run "tdyn, slow at threshold 4, STEP 4 at 1 MHz" decide_us 3.120162 0.005

# run a comparator of the wrong polarity: all 14 decisions wrong, and no rise to time
puts "  running tdyn with an inverted comparator"
set run [bench_run tdyn tdyn_inverted -fake [file join $cases tdyn_inverted.spice]]
set figures [dict get $run figures]
result "tdyn, inverted comparator: tdyn_ok is not 1" \
    [expr {![dict exists $figures tdyn_ok] || [dict get $figures tdyn_ok] == 0}] "(got [dict get $run figures])"
result "tdyn, inverted comparator: 14 wrong decisions" [expr {[llength [tdyn_wrong $run]] == 14}] \
    "(got [llength [tdyn_wrong $run]])"
refused $run "tdyn, inverted comparator, no rise" {decide_us}

# run without the analog netlist
puts "  running tdyn with a missing netlist"
set run [bench_run tdyn tdyn_missing -fake [file join $cases no_such_netlist.spice]]
refused $run "tdyn, missing netlist" {decide_us tdyn_ok}

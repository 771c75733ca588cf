# sense bench known answers

source [file join $root tests measure lib bench.tcl]
set cases [file join $root tests cases]

# Return the ratio error that the bench prints for one pin current, or "".
proc sense_point {run current} {
    set scale {"" 1 m 1e-3 u 1e-6 n 1e-9}
    foreach line [split [dict get $run log] \n] {
        if {[regexp {^strap \S+ ohm, pin ([-+0-9.eE]+)([mun]?) A: ratio error (\S+)$} $line -> number unit ratio]
                && abs($number * [dict get $scale $unit] - $current) < 0.01 * $current} {
            return $ratio
        }
    }
    return ""
}

# run a replica that loses 2.75 nA: worst at the first current, 1.1 uA
#   ratio error = 16 (I / 16 - 1.375 nA) / I - 1 = -22 nA / I
#   err_pct = 100 x 22 nA / 1.1 uA = 2.000 (48 uA, the last, gives 0.046)
puts "  running sense with a 2.75 nA loss in the replica"
set run [bench_run sense sense_offset -include [list [file join $cases sense_offset.spice]]]
known $run "sense, worst at the first current" err_pct 2.000 0.01
set ratio [sense_point $run 1.1e-6]
result "sense, ratio error at 1.1 uA = -0.0200" [expr {$ratio ne "" && abs($ratio + 0.02) < 1e-4}] "(got '$ratio')"

# run a replica whose gain rises with current: worst at the last current, 48 uA
#   ratio error = 0.01 I / 48 uA
#   err_pct = 100 x 0.01 = 1.000 (1.1 uA, the first, gives 0.023)
puts "  running sense with a rising replica gain"
set run [bench_run sense sense_gain -include [list [file join $cases sense_gain.spice]]]
known $run "sense, worst at the last current" err_pct 1.000 0.01
set ratio [sense_point $run 48e-6]
result "sense, ratio error at 48 uA = +0.0100" [expr {$ratio ne "" && abs($ratio - 0.01) < 1e-4}] "(got '$ratio')"

# run without the blocks, then without the divider
puts "  running sense with missing blocks"
set run [bench_run sense sense_missing -include [list [file join $cases no_such_blocks.spice]]]
refused $run "sense, missing blocks" {err_pct}
set run [bench_run sense sense_no_divider -include [list [file join $cases sense_no_divider.spice]]]
refused $run "sense, no divider" {err_pct}

# run with no operating point from 20 uA on
puts "  running sense with failing operating points"
set run [bench_run sense sense_no_solution -include [list [file join $cases sense_no_solution.spice]]]
refused $run "sense, ops fail above 20 uA" {err_pct}

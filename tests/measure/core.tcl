# core bench known answers

source [file join $root tests measure lib bench.tcl]
set cases [file join $root tests cases]

# Each fake's pass current is 23.45 uA/V x (2.84691 V - PG), on the sweep's grid at both ends of the
# range (48.000 uA at PG = 0.8 V, 1.100 uA at PG = 2.8 V, each just inside).
#   offset: 8 I(ISR) / I - 1 = -11 nA / I, so 1.000 % at 1.1 uA and 0.023 % at 48 uA
#   gain:   8 I(ISR) / I - 1 = 0.01 I / 48 uA, so 1.000 % at 48 uA and 0.023 % at 1.1 uA
#   swapped sign: 8 I(ISR) / I - 1 = -2, so 200 %
foreach {case want label} {offset 1.000 "worst at the low end" gain 1.000 "worst at the high end" swapped 200.0 "replica of the wrong sign"} {
    puts "  running core with a $label"
    set run [bench_run core core_$case -include [list [file join $cases core_$case.spice]]]
    known $run "core, $label" ratio_err_pct $want 0.005
}

# run a sweep that misses the low end, then no netlist
puts "  running core with a pass current that never reaches 1.1 uA"
set run [bench_run core core_short_range -include [list [file join $cases core_short_range.spice]]]
refused $run "core, range not covered" {ratio_err_pct}
puts "  running core with a missing netlist"
set run [bench_run core core_missing -include [list [file join $cases no_such_core.spice]]]
refused $run "core, missing netlist" {ratio_err_pct}

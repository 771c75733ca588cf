# reen bench known answers

source [file join $root tests measure lib bench.tcl]
set cases [file join $root tests cases]

# CLK rises at 0.5 us + n, EN first at 2.2 us. The first conversion of a strap of code c ends
# with DONE on the edge 5 + 66 + 3 (7 - max(c, 1)) after EN (WAIT = 66, STEP = 3), at
# 72.5 + 3 (7 - max(c, 1)) us. The bench stops just after DONE crosses 0.9 V (a few ns), takes EN
# low 1.2 us later and raises it ten_low after that, 0.2 us after an edge. The second DONE comes
# on the 71st edge after EN plus 3 (7 - max(c, 1)), and EN crosses 0.5 V under 1 ns into its
# 2 ns edge, so with the default ten_low = 10u
#   t_done2_us = 71 - 0.2 - 0.001 + 3 (7 - max(c, 1)) - (the stop's few ns) = 70.797 + 3 (7 - max(c, 1))

# run a comparator on a 107 kOhm strap: code 4 twice
#   t_done2_us = 70.797 + 9 = 79.797
puts "  running reen with a 107 kOhm strap"
set run [bench_run reen reen_107k -fake [file join $cases strap_comparator.spice] -params {rstrap 107000}]
known $run "reen, 107 kOhm" reen_ok 1 0
known $run "reen, 107 kOhm" expected 4 0
known $run "reen, 107 kOhm, four steps" t_done2_us 79.797 0.05

# run a comparator on a 1.21 MOhm strap: code 0 twice
#   t_done2_us = 70.797 + 18 = 88.797
puts "  running reen with a 1.21 MOhm strap"
set run [bench_run reen reen_1m21 -fake [file join $cases strap_comparator.spice] -params {rstrap 1210000}]
known $run "reen, 1.21 MOhm" reen_ok 1 0
known $run "reen, 1.21 MOhm, seven steps" t_done2_us 88.797 0.05

# run the 30.1 kOhm strap with EN low for 20 us: code 7 twice, the second DONE as soon after EN
#   t_done2_us = 70.797
puts "  running reen with a 30.1 kOhm strap and EN low for 20 us"
set run [bench_run reen reen_20us -fake [file join $cases strap_comparator.spice] -params {rstrap 30100 ten_low 20u}]
known $run "reen, 30.1 kOhm, 20 us low" reen_ok 1 0
known $run "reen, 30.1 kOhm, 20 us low, one step" t_done2_us 70.797 0.05

# run a sense path whose gain doubles from 86 us on: the first 107 kOhm conversion reads 4,
# the second 104.7 LSB, code 6, decided at threshold 6
#   t_done2_us = 70.797 + 3 = 73.797
puts "  running reen with a sense path that doubles its gain after the first conversion"
set run [bench_run reen reen_second_double -fake [file join $cases strap_second_double.spice] -params {rstrap 107000}]
known $run "reen, gain doubled for the second conversion" reen_ok 0 0
known $run "reen, gain doubled for the second conversion, two steps" t_done2_us 73.797 0.05
set log [dict get $run log]
result "reen, gain doubled: first code 4, second code 6" \
    [expr {[regexp -line {^first code = 4$} $log] && [regexp -line {^second code = 6$} $log]}]

# run a sense path of twice the gain throughout: both conversions read 6
puts "  running reen with a sense path of twice the gain"
set run [bench_run reen reen_double -fake [file join $cases strap_double.spice] -params {rstrap 107000}]
known $run "reen, double gain" reen_ok 0 0

# run logic that never raises DONE, then no analog netlist
puts "  running reen with stuck logic and with a missing netlist"
refused_stuck reen {reen_ok t_done2_us}
set run [bench_run reen reen_missing -fake [file join $cases no_such_netlist.spice]]
refused $run "reen, missing netlist" {reen_ok t_done2_us}

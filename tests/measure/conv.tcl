# conv bench known answers

source [file join $root tests measure lib bench.tcl]
set cases [file join $root tests cases]

# The logic decides at the clock edges 56.5 + 5 i us for threshold i (CLK rises at
# 0.5 us + n, EN at 2.2 us, 2 synchroniser and 1 start edges, 52 wait and 5 a step), and DONE
# rises at the deciding edge. EN crosses 0.5 V at 2.2008 us, the bridges add under 5 ns:
# t_done_us = 56.5 + 5 i - 2.2008 + 0.004.

# run a comparator on a 107 kOhm strap: 1.4 V / 107 kOhm / 16 = 0.8178 uA = 52.3 LSB,
# above codes 7 14 24 41, below 65: code 4, decided at threshold 5
#   t_done_us = 56.5 + 25 - 2.2008 + 0.004 = 79.303
puts "  running conv with a 107 kOhm strap"
set run [bench_run conv conv_107k -fake [file join $cases strap_comparator.spice] -params {rstrap 107000}]
known $run "conv, 107 kOhm" code 4 0
known $run "conv, 107 kOhm" expected 4 0
known $run "conv, 107 kOhm" ok 1 0
known $run "conv, 107 kOhm, five steps" t_done_us 79.303 0.05

# run a comparator on a 1.21 MOhm strap: 1.4 V / 1.21 MOhm / 16 = 72.3 nA = 4.6 LSB,
# below code 7: code 0, decided at threshold 1
#   t_done_us = 56.5 + 5 - 2.2008 + 0.004 = 59.303
puts "  running conv with a 1.21 MOhm strap"
set run [bench_run conv conv_1m21 -fake [file join $cases strap_comparator.spice] -params {rstrap 1210000}]
known $run "conv, 1.21 MOhm" code 0 0
known $run "conv, 1.21 MOhm" ok 1 0
known $run "conv, 1.21 MOhm, one step" t_done_us 59.303 0.05

# run a comparator on twice the 107 kOhm strap's current: 104.7 LSB, above 100, below 152:
# code 6 against the expected 4, decided at threshold 7
#   t_done_us = 56.5 + 35 - 2.2008 + 0.004 = 89.303
puts "  running conv with a sense path of twice the gain"
set run [bench_run conv conv_double -fake [file join $cases strap_double.spice] -params {rstrap 107000}]
known $run "conv, double gain" code 6 0
known $run "conv, double gain, wrong code" ok 0 0
known $run "conv, double gain, seven steps" t_done_us 89.303 0.05

# run logic that never raises DONE, then no analog netlist
puts "  running conv with stuck logic and with a missing netlist"
refused_stuck conv {t_done_us}
set run [bench_run conv conv_missing -fake [file join $cases no_such_netlist.spice]]
refused $run "conv, missing netlist" {code ok t_done_us}

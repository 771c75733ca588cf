# conv bench known answers

source [file join $root tests measure lib bench.tcl]
set cases [file join $root tests cases]

# CLK rises at 0.5 us + n, EN at 2.2 us. Threshold i is sampled on the edge 3 + 66 + 3 (7 - i)
# after EN (2 synchroniser edges and the start edge, WAIT = 66, STEP = 3), at 70.5 + 3 (7 - i) us,
# and DONE rises two edges later. EN crosses 0.5 V at 2.2008 us, the bridges add under 5 ns:
# t_done_us = 72.5 + 3 (7 - i) - 2.2008 + 0.004.

# run a comparator on a 107 kOhm strap: 1.4 V / 107 kOhm / 16 = 0.8178 uA = 52.3 LSB,
# below codes 152 100 65, above 41: code 4, decided at threshold 4
#   t_done_us = 72.5 + 9 - 2.2008 + 0.004 = 79.303
puts "  running conv with a 107 kOhm strap"
set run [bench_run conv conv_107k -fake [file join $cases strap_comparator.spice] -params {rstrap 107000}]
known $run "conv, 107 kOhm" code 4 0
known $run "conv, 107 kOhm" expected 4 0
known $run "conv, 107 kOhm" ok 1 0
known $run "conv, 107 kOhm, four steps" t_done_us 79.303 0.05
known $run "conv, 107 kOhm, pin current 1.4 V / 107 kOhm" ipin_peak_ua 13.084 0.02

# run a comparator on a 1.21 MOhm strap: 1.4 V / 1.21 MOhm / 16 = 72.3 nA = 4.6 LSB,
# below every code down to 7: code 0, decided at threshold 1
#   t_done_us = 72.5 + 18 - 2.2008 + 0.004 = 88.303
puts "  running conv with a 1.21 MOhm strap"
set run [bench_run conv conv_1m21 -fake [file join $cases strap_comparator.spice] -params {rstrap 1210000}]
known $run "conv, 1.21 MOhm" code 0 0
known $run "conv, 1.21 MOhm" ok 1 0
known $run "conv, 1.21 MOhm, seven steps" t_done_us 88.303 0.05
known $run "conv, 1.21 MOhm, pin current 1.4 V / 1.21 MOhm" ipin_peak_ua 1.157 0.002

# run a comparator on twice the 107 kOhm strap's current: 104.7 LSB, below 152, above 100:
# code 6 against the expected 4, decided at threshold 6
#   t_done_us = 72.5 + 3 - 2.2008 + 0.004 = 73.303
puts "  running conv with a sense path of twice the gain"
set run [bench_run conv conv_double -fake [file join $cases strap_double.spice] -params {rstrap 107000}]
known $run "conv, double gain" code 6 0
known $run "conv, double gain, wrong code" ok 0 0
known $run "conv, double gain, two steps" t_done_us 73.303 0.05

# run the 107 kOhm strap with CLK 5 % fast: edges at 0.476 us + 0.952 us n, the first after EN
# at n = 2, so threshold 4 is sampled at n = 79 and DONE rises at n = 81, 77.588 us
#   t_done_us = 77.588 - 2.2008 + 0.004 = 75.391
puts "  running conv with a 107 kOhm strap and CLK 5 % fast"
set run [bench_run conv conv_fast_clk -fake [file join $cases strap_comparator.spice] -params {rstrap 107000 tclk 0.952u}]
known $run "conv, 107 kOhm, CLK 5 % fast" code 4 0
known $run "conv, 107 kOhm, CLK 5 % fast" t_done_us 75.391 0.05

# run logic that never raises DONE, then no analog netlist
puts "  running conv with stuck logic and with a missing netlist"
refused_stuck conv {t_done_us}
set run [bench_run conv conv_missing -fake [file join $cases no_such_netlist.spice]]
refused $run "conv, missing netlist" {code ok t_done_us}

# reg bench known answers

source [file join $root tests measure lib bench.tcl]
set cases [file join $root tests cases]

# run a 100 Ohm source: error largest at the first strap, 29.799 kOhm
#   err_abs_mv = 1400 mV x 100 / (29799 + 100) = 4.6824 (1222.1 kOhm, the last, gives 0.1146)
#   offset_mv  = -1400 mV x 100 / (107000 + 100) = -1.3072
#   vref_off_na = the fake's 20 nA load while ENA is low
puts "  running reg with a 100 Ohm source"
set run [bench_run reg reg_resistance -fake [file join $cases reg_source_resistance.spice]]
known $run "reg, worst at the first strap" err_abs_mv 4.6824 0.01
known $run "reg, 100 Ohm source" offset_mv -1.3072 0.01
known $run "reg, 20 nA VREF load" vref_off_na 20.0 0.2

# run a 100 Ohm source with a 5 mV offset: error largest at the last strap, 1222.1 kOhm
#   err_abs_mv = 5 mV - 1405 mV x 100 / (1222100 + 100) = 4.8850 (29.799 kOhm, the first, gives 0.3009)
#   offset_mv  = 5 mV - 1405 mV x 100 / (107000 + 100) = 3.6881
puts "  running reg with a 5 mV offset and 100 Ohm"
set run [bench_run reg reg_offset -fake [file join $cases reg_offset_resistance.spice]]
known $run "reg, worst at the last strap" err_abs_mv 4.8850 0.01
known $run "reg, +5 mV offset" offset_mv 3.6881 0.01
known $run "reg, no VREF load" vref_off_na 0.0 0.2

# run without the analog netlist, then with one that lacks a port
puts "  running reg with a missing and a garbled netlist"
set run [bench_run reg reg_missing -fake [file join $cases no_such_netlist.spice]]
refused $run "reg, missing netlist" {err_abs_mv offset_mv vref_off_na}
set run [bench_run reg reg_garbled -fake [file join $cases reg_missing_port.spice]]
refused $run "reg, netlist without CMPL" {err_abs_mv offset_mv vref_off_na}

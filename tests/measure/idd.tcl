# idd bench known answers

source [file join $root tests measure lib bench.tcl]
set cases [file join $root tests cases]

# run a comparator fake on the 30.1 kOhm strap: code 7. EN rises at 2.2008 us and ENA at the
# 4.5 us edge; threshold 7 is sampled WAIT = 66 clocks later, and DONE and the fall of ENA come
# two edges after that, at 72.5 us. The bridges add the same few ns to each edge. The fake draws
# V(RES) / 30.1 kOhm, which the bench subtracts, plus 20 uA from VDD while enabled and 0.3 uA
# while not, and from VDDL 1 uA or 0.08 uA.
#   idd_ua      = 0.3 + 19.7 x (72.5 - 4.5) / (72.5 - 2.2008) = 19.356
#   off_vdd_ua  = 0.3, off_vddl_ua = 0.08 (30 to 50 us after DONE, ENA low)
puts "  running idd with known supply currents"
set run [bench_run idd idd_known -fake [file join $cases strap_comparator.spice]]
known $run "idd, 20 uA enabled" idd_ua 19.356 0.05
known $run "idd, 0.3 uA disabled" off_vdd_ua 0.300 0.01
known $run "idd, 0.08 uA from VDDL" off_vddl_ua 0.080 0.002

# run logic that never raises DONE, then no analog netlist
puts "  running idd with stuck logic and with a missing netlist"
refused_stuck idd {idd_ua off_vdd_ua off_vddl_ua}
set run [bench_run idd idd_missing -fake [file join $cases no_such_netlist.spice]]
refused $run "idd, missing netlist" {idd_ua off_vdd_ua off_vddl_ua}

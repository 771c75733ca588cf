# startup bench known answers

source [file join $root tests measure lib bench.tcl]
set cases [file join $root tests cases]

# Times below count from ENA's crossing of VDDL/2 at 2.0005 us; the bench counts from
# 2.001 us, so each is 0.0005 us shorter. Strap 1.21 MOhm, 100 pF: R C = 121 us.

# run a ramp to VREF + 20 mV in 20 us, then a 20 us decay: the 3 mV bound sets ready
#   peak_mv   = 20
#   settle_us = 20 + 20 ln(20 / 14) = 27.133
#   ready_us  = 20 + 20 ln(20 / 3) = 57.942; the 2 % current bound, where
#               121 us x 1 mV/us x e / (1.4 V + 20 mV x e) = 0.02, is met earlier at 20 + 29.2 us
puts "  running startup with a 20 mV overshoot"
set run [bench_run startup startup_overshoot -fake [file join $cases startup_overshoot.spice]]
known $run "startup, 20 mV overshoot" peak_mv 20.0 0.05
known $run "startup, 20 us decay" settle_us 27.133 0.05
known $run "startup, ready by the 3 mV bound" ready_us 57.941 0.05

# run a 5 us rise to VREF - 1 mV: no overshoot, the 2 % current bound sets ready
#   peak_mv   = -1 - 1399 exp(-100 / 5) = -1.000 (the highest point is the last)
#   settle_us = 5 ln(1399 / 13) = 23.392
#   ready_us  = 5 ln((33.856 + 0.028) / 0.028) = 35.495, where 121 us x 1399 mV / 5 us = 33.856 V;
#               the 3 mV bound is met earlier, at 5 ln(1399 / 2) = 32.751
puts "  running startup with a rise to VREF - 1 mV"
set run [bench_run startup startup_rise -fake [file join $cases startup_rise.spice]]
known $run "startup, settles 1 mV below" peak_mv -1.000 0.01
known $run "startup, 5 us rise" settle_us 23.392 0.05
known $run "startup, ready by the 2 % bound" ready_us 35.495 0.05

# run a RES that stays 50 mV low, then one that leaves the window at 60 us for good
puts "  running startup with a RES that never settles"
set run [bench_run startup startup_short -fake [file join $cases startup_short.spice]]
refused $run "startup, RES 50 mV low" {settle_us ready_us}
set run [bench_run startup startup_drift -fake [file join $cases startup_drift.spice]]
refused $run "startup, RES out of the window at the end" {settle_us ready_us}

# run nodes that leave the rails: the furthest beyond VSS or VDD, whichever node and side
#   GC 250 mV below VSS, PG 100 mV above VDD: rail_mv = 250
#   PG 250 mV above VDD, X 100 mV below VSS:  rail_mv = 250
#   ISR 180 mV below VSS, X 50 mV below VSS:  rail_mv = 180
#   RES 120 mV below VSS, the rest inside:    rail_mv = 120
#   TAIL 150 mV below VSS, RES 120 mV below:  rail_mv = 150
foreach {case want} {gc 250 pg 250 isr 180 res 120 tail 150} {
    puts "  running startup with [string toupper $case] furthest beyond a rail"
    set run [bench_run startup startup_rail_$case -fake [file join $cases startup_rail_$case.spice]]
    known $run "startup, [string toupper $case] beyond a rail" rail_mv $want 0.5
}
puts "  running startup with nodes inside the rails"
set run [bench_run startup startup_rail_none -fake [file join $cases startup_rise.spice]]
known $run "startup, every node inside the rails" rail_mv 0 0.01

# run a power-down: RES steps to VREF + 30 mV as ENA falls and then falls to VSS with a 2 us
# time constant, counted from ENA's crossing at 102.0005 us (the bench counts from 102.001 us)
#   pd_mv     = 30
#   pd_low_us = 2 ln(1430 / 50) - 0.0005 = 6.706
puts "  running startup with a power-down kick"
set run [bench_run startup startup_powerdown -fake [file join $cases startup_powerdown.spice]]
known $run "startup, 30 mV kick at power-down" pd_mv 30.0 0.05
known $run "startup, RES below 50 mV after power-down" pd_low_us 6.706 0.05

# run a power-down whose RES stays at 100 mV: no time below 50 mV
puts "  running startup with RES held at 100 mV after power-down"
set run [bench_run startup startup_pd_held -fake [file join $cases startup_pd_held.spice]]
known $run "startup, 30 mV kick before a held RES" pd_mv 30.0 0.05
refused $run "startup, RES held above 50 mV after power-down" {pd_low_us}

# run without the analog netlist, and without the core nodes
puts "  running startup with a missing netlist"
set run [bench_run startup startup_missing -fake [file join $cases no_such_netlist.spice]]
refused $run "startup, missing netlist" {peak_mv settle_us ready_us rail_mv pd_mv pd_low_us}
puts "  running startup with no core nodes"
set run [bench_run startup startup_no_core -fake [file join $cases startup_no_core.spice]]
refused $run "startup, core nodes missing" {rail_mv}

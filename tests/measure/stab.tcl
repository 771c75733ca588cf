# stab bench known answers

source [file join $root tests measure lib bench.tcl]
set cases [file join $root tests cases]

# the bench reads strap_analog with reg_ota's input brought out (benches/strap_probe.spice); a fake
# takes that include's place
proc probe {name} {
    global cases
    return [list {$ROOT/benches/strap_probe.spice} [file join $cases $name.spice]]
}

# Each fake loop is T = a / ((1 + j x1) (1 + j x2)), x = f / fpole, with a set so that |T| = 1
# at the wanted crossover: a = sqrt((1 + x1^2) (1 + x2^2)). The phase margin is then
# 180 - atan(x1) - atan(x2) in degrees. A crossover twice as high would give 26.9 and 41.0 deg,
# and a phase of the wrong sign 314.4 and 299.7 deg. The sense crossover falls between points
# of the bench's sweep, so its interpolation costs up to 0.1 % in frequency and a few
# thousandths of a degree.

# run two-pole loops of known margin
#   regulation: poles 1 kHz and 100 kHz, crossover 100 kHz: x1 = 100, x2 = 1
#     loop gain sqrt(10001 x 2) = 141.42843
#     reg_pm_deg = 180 - 89.42706 - 45 = 45.57294
#   sense: poles 10 kHz and 2 MHz x sqrt(3), crossover 2 MHz: x1 = 200, x2 = 1 / sqrt(3)
#     a = sqrt(40001 x 4 / 3) = 230.94300
#     sns_pm_deg = 180 - 89.71352 - 30 = 60.28648
#   The sense fake splits its 1 kOhm node into 2 kOhm on either side of the probe, so a bench
#   that used the voltage injection alone would read twice the gain. The regulation fake drives
#   RES through 1 Ohm into its input's 1 Ohm across the probe (a = 2 x 141.42843), so the voltage
#   injection alone reads 80.9 deg at 119.4 kHz.
puts "  running stab with two-pole loops"
set run [bench_run stab stab_known -fake [file join $cases stab_loops.spice] -swap [probe stab_loops]]
known $run "stab, regulation crossover" reg_fu_khz 100.0 0.5
known $run "stab, regulation two-pole loop" reg_pm_deg 45.573 0.05
known $run "stab, sense crossover" sns_fu_mhz 2.0 0.01
known $run "stab, sense two-pole loop" sns_pm_deg 60.286 0.05

# the same loops with sense_loop = 0: the regulation loop alone, the sense loop's figures absent
puts "  running stab with the sense loop left out"
set run [bench_run stab stab_reg_only -fake [file join $cases stab_loops.spice] -swap [probe stab_loops] -params {sense_loop 0}]
known $run "stab, regulation loop alone" reg_pm_deg 45.573 0.05
result "stab, sense loop left out prints no sense figures" \
    [expr {![regexp -line {^sns_(pm_deg|fu_mhz) =} [dict get $run log]]}]

# run loops of gain 0.5: no crossover, so no margin
puts "  running stab with loop gains below 1"
set run [bench_run stab stab_no_crossover -fake [file join $cases stab_no_crossover.spice] -swap [probe stab_no_crossover]]
refused $run "stab, no crossover" {reg_fu_khz reg_pm_deg sns_fu_mhz sns_pm_deg}

# run the same loops with positive feedback: T = -a / (...), whose phase at the crossover is
# -180 - 134.42706 and -180 - 119.71352 deg, so the margins are -134.427 and -119.714 deg
puts "  running stab with positive feedback"
set run [bench_run stab stab_wrong_sign -fake [file join $cases stab_wrong_sign.spice] -swap [probe stab_wrong_sign]]
known $run "stab, regulation loop of the wrong sign" reg_pm_deg -134.427 0.05
known $run "stab, sense loop of the wrong sign" sns_pm_deg -119.714 0.05

# run without the analog netlist
puts "  running stab with a missing netlist"
set run [bench_run stab stab_missing -fake [file join $cases no_such_netlist.spice] -swap [probe no_such_netlist]]
refused $run "stab, missing netlist" {reg_fu_khz reg_pm_deg sns_fu_mhz sns_pm_deg}

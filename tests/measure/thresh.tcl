# thresh bench known answers

source [file join $root tests measure lib bench.tcl]
set cases [file join $root tests cases]

# run a comparator that trips at 1.1 x code x 0.25 uA of pin current
#   trip = 0.275 uA x code: codes 7 14 24 41 65 100 152 give
#   1.925 3.850 6.600 11.275 17.875 27.500 41.800 uA
puts "  running thresh with known trips"
set run [bench_run thresh thresh_known -fake [file join $cases thresh_comparator.spice]]
set index 0
foreach code {7 14 24 41 65 100 152} {
    incr index
    set want [format %.3f [expr {0.275 * $code}]]
    known $run "thresh, code $code" trip${index}_ua $want [expr {0.002 * $want}]
}

# run a comparator that never crosses at code 41
puts "  running thresh with a comparator stuck at code 41"
set run [bench_run thresh thresh_stuck -fake [file join $cases thresh_stuck.spice]]
refused $run "thresh, no crossing at code 41" {trip4_ua}

# run a comparator of the wrong polarity: CMP falls as the pin current rises
puts "  running thresh with an inverted comparator"
set run [bench_run thresh thresh_inverted -fake [file join $cases thresh_inverted.spice]]
refused $run "thresh, CMP falling with current" {trip1_ua trip2_ua trip3_ua trip4_ua trip5_ua trip6_ua trip7_ua}

# run without the analog netlist
puts "  running thresh with a missing netlist"
set run [bench_run thresh thresh_missing -fake [file join $cases no_such_netlist.spice]]
refused $run "thresh, missing netlist" {trip1_ua trip2_ua trip3_ua trip4_ua trip5_ua trip6_ua trip7_ua}

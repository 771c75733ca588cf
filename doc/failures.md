# Design failures

Each entry names what failed, its cause and its fix.

## bias: every device missing from the netlist
The first netlist of the bias cell had no devices ("IS MISSING"), and ngspice accepted the empty
subcircuit without an error; the first symptom was a singular matrix elsewhere. The cause was the
shell's PDK variable, set to another kit, which made xschem load that kit's symbols. The Makefile now
fixes PDK to ihp-sg13g2 and deletes a netlist that has a missing symbol.

## bias: no current in a DC operating point
The first bias cell took VBNC from a copy of VBP, which itself was generated through a cascode
biased by VBNC. With the cascode off no current could flow, and a DC operating point settled there.
VBP now comes from an uncascoded unit copy of VBN, so IBIAS alone starts every branch.

## conv: the logic counted two clock edges per period
The sequencer finished in half its time. The bridge into Icarus had a window between its two
thresholds, so a slow edge passed through X, and 0 to X to 1 counts as two rising edges in
Verilog. The bridges now use one threshold at VDDL / 2.

## sense_core: false ratio error in an upward DC sweep
An upward DC sweep of PG showed -87 ppm at ss cold, from a constant 171 pA imbalance. The sweep
started at zero replica current, where X is undefined, and carried that solution along. The sweep
now runs downward with a nodeset on X and GC, and the bench prints the current imbalance
(under 0.01 pA).

## sense_core: tighter reltol broke the operating point
reltol = 1e-6 made a fresh operating point fail gmin and source stepping, and ngspice fell back to a
transient operating point without an error. reltol stays at 1e-4; the ratio's precision is checked
by the printed current imbalance.

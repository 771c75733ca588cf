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

## reg_ota: a nulling resistor of a few kOhm left 23 degrees
With Rz of a few kOhm the loop had 23 degrees at 1.21 MOhm and 100 pF (unity gain 28 kHz). At
0.145 uA a unit the pass device's gm/I is 13 /V, not about 30, so its pole sits near 24 kHz. Rz is
now 200 kOhm, a left-half-plane zero near that pole, giving at least 58 degrees at every corner in
the cell's own bench.

## reg_ota: Rz in rhigh failed at ss cold
A 200 kOhm rhigh resistor gave 12.7 degrees and 3 dB of gain margin at 1.21 MOhm and 1 pF, ss cold:
the wcs corner and -40 C raise rhigh to about 290 kOhm while gm1 rises too. Rz is rsil, whose
positive temperature coefficient follows the pass device's 1/gm.

## reg_ota: no room for the tail cascode
The input pair's VGS is 1.02 to 1.1 V, so the tail node sits at 0.27 to 0.33 V, against about
0.6 V that a VBNC cascode needs. The tail is three plain unit copies from VBN; the VBNC port is
kept for the plan's port list and drives nothing inside the cell.

## reg_ota: a slew boost overshot
A boost that compared a copy of the input current with one unit and pulled 4 uA from PG made
start-up three times faster, but RES overshot by 71 to 110 mV at 30.1 kOhm (detector delay and the
charge held on Cc). It was dropped; start-up meets the locked rows without it.

## idac: slow settling with 0.5/20 units
Code 100 to 152 took 2.3 us at tt: bits turning on dip the shared gate line by 27 mV, and the line
recovers with its gate capacitance over the reference gm. Units of 0.5/10 halve the gate area and
settle in 0.74 us at tt and 0.90 us at ff.

## idac: 319 repeated unit instances
With one instance per unit the bench took 2 min 15 s and its operating point failed. Each bit is
now one kit device with m = 2^b, which draws its mismatch once for all its copies. In the kit's hv
MOS models with mismatch (the ngspice mismatch parameters of the hv devices, used by the MOS
transistor section of the common SG13 MOS models), the threshold shift (delvto, 4.5 mV um for
PMOS) and the current factor (factuo, 0.4 % um) have a sigma divided by sqrt(m W L). That is what
the sum of m independent copies gives, so these two terms are right for any m. The width and
length shifts (3 nm each, one sigma) are drawn once for the device and scaled neither by m nor by
W or L, so for a bit of many units they are too large by sqrt(m).

The sizes for the bit units (PMOS 0.5/10, 15.6 nA a unit, gm/I 11.3 /V) come from a Monte Carlo
of the bare unit at tt, at the unit's nominal VSG of 0.765 V, 400 fixed-seed samples with one
mismatch parameter on at a time. The mV column is the sigma of delvto, or the current's sigma
divided by gm/I for the other terms. Note that a width shift of 0.60 % moves this unit's current by
only 0.41 % in the model.

| term | bit 0 (m = 1) | bit 7 (m = 128) | scaled with m |
|---|---|---|---|
| delvto | 2.01 mV, 2.28 % | 0.178 mV, 0.20 % | yes, exact |
| factuo | 0.16 mV, 0.18 % | 0.014 mV, 0.015 % | yes, exact |
| dW (3 nm on 0.5 um) | 0.37 mV, 0.41 % | 0.36 mV, 0.41 % | no, pessimistic |
| dL (3 nm on 10 um) | 0.003 mV, 0.03 % | 0.003 mV, 0.03 % | no, pessimistic |
| all, root sum of squares | 2.32 % | 0.45 % | |

Bit 0's figure is exact. Bit 7 reads 0.45 % where 128 independent units would give 0.21 %, almost
all of the excess being the unscaled width shift. The DAC's share of each trip sigma is therefore
pessimistic, the more so the more units its bits have.

## Whole circuit: the DC operating point failed
The first operating points of the whole analog failed gmin and source stepping and fell back to a
transient operating point without an error, leaving the bias off and RES at 2.6 V. Two causes: the
bench's IBIAS mirror had its output gate on the wrong node, and the default gmin of 1e-12 S with
nodes that float while the analog is off. The fixture's mirror is mended, and every run now uses
gmin = 1e-15, itl1 = 500 and rshunt = 1e12 (3 pA at 3 V on any node).

## sense and thresh: an ideal current sink at RES
With the pin current forced by an ideal sink, operating points failed (the sink drives RES far
negative before the loop holds it). Both benches now set the pin current with a strap resistor
and compute it as V(RES) / R.

## icmp: 5.7 us to decide with 11 nA of overdrive
The second review's case: at 109 nA an 11 nA overdrive took 5.7 us to flip CMPO, against 2 us in
the plan's sequence. About 1.5 us is the input mirrors' gate settling and the rest is CMP swinging
1.65 V through about 27 fF. CMP is now clamped to the threshold of a replica of its inverter by two
diode-connected devices, the input mirrors are 4/20 (half the gate area, trip sigma still far
inside its bound), and the sequencer then read CMPL sampled three clocks after the DAC moved (STEP = 5). 11 nA
decided in 3.7 us and the strap bounds in 1.1 us at tt. The sequencer has since taken a full STEP
for every decision (the entry on the search order and the pipelined decision).

## startup and conv: time step too small at the enable edge
At ss cold with 100 pF and at ff hot, start-up and conversion transients stopped a few
nanoseconds after the enable edge with "timestep too small", naming a different node each time
bench capacitors were added. The trouble was the soft-start resistor: replacing the rhigh device
by a plain resistor (as a diagnosis only) made the runs pass. Its model's internal charges are far
below ngspice's default charge tolerance (chgtol = 1e-14 C, 10 fF at 1 V), which the enable step
across the resistor upset. Runs then used chgtol = 1e-18; trapezoidal integration and trtol = 1
each mended one corner and broke another. The diagnosis was wrong: the entry on the soft-start
switches below found the cause, and the entry on chgtol gives the setting as it stands.

## conv: 1.21 MOhm straps with 100 pF read 1 at ss cold
With WAIT = 48 the first decision came 52 us after ENH. At ss cold the 100 pF load was then still
charging, so the pin current was 1.5 to 1.6 uA against 1.16 uA, and the lagging sense path put
ISNS above the first threshold: the three 1.21 MOhm straps read 1. The start-up bench at ss cold
gave ready_us = 61 us, and WAIT became 56 clocks, taken from it. WAIT has since been taken
anew from each start-up (the entry on chgtol and WAIT gives it as it stands).

## conv: 35 s of CPU a run against the plan's 25 s
One conv run at tt (107 kOhm, 100 pF, `make convert`) took 34.8 s of CPU. The cause is the charge
tolerance that the soft-start resistor's model needs (the entry on the enable edge above): the same
run took 26 s at chgtol = 1e-16 and 18 s at 1e-14. The soft-start entry below removed that need;
the conversion's run time and the whole CI's wall time are in the README.

## idd: 1.4 uA from VDD after DONE, against the plan's 0.5 uA
The first `bash .ci/run` read 1.43 uA from VDD 10 to 20 us after DONE on the 30.1 kOhm strap
(tt, schematic). An operating point of the whole circuit with ENA low draws 2 nA from VDD, so it
was no leakage but the tail of the power-down: RES falls through the strap with a time constant
of about 6 us, and the regulator's 25 pF Miller capacitor, from PG (pulled to VDD) to RES,
discharges with it, so C dV/dt comes from VDD; the VDD current was 2.7 uA 10 us after DONE and
0.45 uA at 22 us. Whether the pass units, with PG still 20 mV to 1 mV below VDD, add to it was not
separated. idd now reads the window 30 to 50 us after DONE and runs to 150 us: 0.043 uA at tt,
still falling towards the 2 nA of the operating point.

## sense_core: enable kick drove X below VSS
At 30.1 kOhm and 1 pF the release of ENH took GC from VDD to about 0.6 V, and the cascode's gate
capacitance dragged X to -0.97 V at tt (ISR to -0.34 V) for 10 to 18 us. In silicon the cascode's
well, tied to X, would then inject into the substrate, which neither the MOS model nor the
extraction shows. GC is now held at VSS while ENH is low, by an NMOS and a local inverter, so its
release lifts X instead. The startup bench now prints rail_mv, the furthest that X, ISR, GC, PG or
RES goes beyond a rail while the analog starts or stops, held to 200 mV by the row startup_rails.

## reg_ota: the Miller current pulled RES below VSS at start-up
With the kick mended, rail_mv showed RES at -0.46 V at 1.21 MOhm and 1 pF (tt). PG must fall about
0.8 V through the 25 pF Miller capacitor before the pass device conducts, and that current could
only come out of the strap. A follower from VDD to RES with its gate at VBN supplied it, but it
lifted RES above VR at enable, and RES then coupled PG 174 mV above VDD. The follower now runs from
PG to RES (8/20, gate at VBN): it draws PG down while it holds RES up, and it is off once RES is
regulated. rail_mv is at most 29 mV over the three corners and both strap and load extremes, and
the start-up settles 4 to 8 us sooner (startup at tt, ss_cold and ff_hot, schematic).

## reg_ota: the soft-start switches kicked the VREF pin at enable
With the default charge tolerance every startup run at ff hot stopped 5.5 ns after the ENA edge
with "timestep too small" (time step 2.5e-20 s), while ENH crossed mid-rail; tt and ss cold
passed. Replacing RSS, Rz and every other poly resistor by plain resistors did not mend it, so
the earlier diagnosis (the rhigh model's charges) was wrong. The cause was the series switch at
the VREF end: it charged VS and the resistor's end capacitance through the VREF pin, whose only
other load is the reference's 1 kOhm, and pulled VREF down by over 50 mV (63 mV at ss cold) within a
nanosecond, on a node whose charges lie far below chgtol. RSS now stays on VREF and the switches
sit at the capacitor end, so closing them moves no switched charge through the pin (VREF dips
2 mV, the RSS current into the 1 kOhm). RSS is also rppd in place of rhigh: rhigh's wcs and
-40 C spread tau to 7.1 us at ss cold against 6.5 us, and rppd gives 4.0 us at tt, 4.8 us at
ss cold and 3.3 us at ff hot. The runs went back to ngspice's default chgtol, and one conv run at
tt (107 kOhm, 100 pF) took 17 s of CPU in place of 32 s. The drawn core then needed a tighter
chgtol again (the entries below).

## startup: rail_mv judged as a figure without its unit
`signoff sim` on startup reported the row startup_rails as not measured and exited 1: a rail_mv of
4 to 5 mV against a bound of 200 mV looked to it like a figure printed without its prefix. The
figure is in mV as printed, so crossings/crossings.toml gives its startup bench
as_printed = ["rail_mv"]. signoff/mitre_strap.toml has the same bench without it.

## conv: the extracted core stalled the enable edge at ff hot
The first CI run with the drawn core voided all 48 conversions at ff hot: 'timestep too small' at
4.51 us, as ENA rises, at the default chgtol. Removing the X well junction from the bench did not
change it, and the same conversions had passed on the schematic. The well junction was first added
as the kit's whole n-well diode subcircuit, whose leakage diodes also reported trouble there; the
benches now add only its capacitance terms (benches/well.spice). chgtol = 1e-16 let the
conversion through (code 7 at 89.3 us at 29.799 kOhm).

## sense_core layout: ENB beside GC, and the stall that stayed
A review traced the ff hot stall to the extracted capacitors from ENH and ENB, of which ENB to GC
(1.82 fF, ENB's Metal3 track one pitch from GC's along 21 um) was the largest. ENB's track now
runs two pitches below, past ISR, and GC's only neighbour along its length is NM, so ENB to GC is
0.54 fF (Magic's extraction in the sense_core sign-off). The stall stayed: conv at ff hot,
29.799 kOhm, 100 pF and VREF 1.386 V still stopped at 4.50993 us at the default chgtol. Deleting
every ENB capacitor of the extracted netlist by hand did not help, and neither did removing the X
well junction's diodes, while deleting ENH's 5.1 fF to VSS alone did. X moves 4 mV at that edge and ENB
falls rail to rail in about 0.3 ns, so the cause is Newton's method failing at a fast edge, not a
coupling that the layout can move. trtol 3 and 10, abstol 1e-13 and itl4 50 and 200 did not help;
maxord 1 did, in 111 s against 35 s. The runs keep a tighter chgtol (the entry on Rz in segments
gives the value), and signoff/pending lists chgtol_extracted.

## model: the comparator and trip searches lost a moved trip
The first model bench searched each trip in a window around its nominal current: icmp's offset
sweep of ISR from 0.8 to 1.25 times twice code x 15.625 nA, and the transistor trips in thresh's
own window of 0.6 to 1.6 times code x 0.25 uA. With bit 7 of idac drawn at half its units (the
planted fault), IDAC at code 152 falls to 88 LSB, so both searches found no crossing and the bench
stopped with a failed measure (model at tt, on a patched copy) instead of printing a trip out of
its bounds. The icmp deck now reads IDAC at each code first and sweeps around twice that, and the
transistor trips are searched from 0.3 to 3 times nominal before a fine search within 4 % of the
crossing (benches/model/thresh.sp); a comparator fake that trips at 0.6 times nominal is among
the known-answer tests.

## model: cmpl never rose after a start-up delay that rounds down
strap_model wakes itself at the end of the start-up delay with a delay of ENA rise + startup_us
less now, which the 1 ps time step rounds; where it rounded down, the wake-up found the delay
not yet over by a fraction of a picosecond and cmpl stayed low for good. trips_tb's start-up
check met it at 107 kOhm on the block runs of tt and ss_cold (model at tt and ss_cold, failed
runs) and not at ff_hot. RES now counts as ready within the 1 ps step, and the hand-made
parameters of the known-answer tests hold a delay that rounds down.

## logic bench: Icarus queues passed to a function
The first logic bench kept the DAC codes of a conversion in a queue and compared it with the
expected one. Icarus 13 printed "%load/v error: Net arg not a signal?" for every conversion,
compared queues of different lengths as equal, and crashed on a queue local to a task, while the
bench still reached its summary with no failure. The bench now keeps the codes in a fixed array
with a count, and the log reader fails on any error or fatal line, so a run like that one counts
as stopped (tests/measure/logic.tcl has the case).

## logic bench: the model reads every low strap as code 0
The first signoff sim of logic at tt, with the model fed by the block runs, counted 77 failures,
every one a code 0 in place of the strap's. The startup block run gives RES ready 63.5 us after
ENA at 30.1 kOhm and 38.6 us at 1.21 MOhm, and the model holds CMPL low until then, but strap_ctrl
takes its first decision from CMPL sampled 55 us after ENA; every strap below about 106 kOhm then
reads 0 in the model (41 failures). On transistors the same strap reads right (conv at tt,
30.1 kOhm, 1.386 V, 100 pF: code 7, DONE 89.3 us, extracted core), because the pin current passes
threshold 1 long before RES is within 3 mV. The other 36 (107, 174 and 549 kOhm)
come from the model scheduling the end of its start-up delay rounded to 1 ps: where that lands
before the delay, CMPL stays low until the DAC moves, which it does not in the wait. Both lie in
the model. Fix: the model no longer holds CMPL low for a delay; V(RES) rises after ENA through the
start-up block run's own points (the first times RES reaches 10, 50, 90 and 99 % of its final
value, and ready, each at both strap ends, interpolated in log strap), and the model decides
every 10 ns while RES rises, so a strap whose current passes the threshold early reads as the
transistors read it; the 1 ps rounding has nothing left to round.

## flow: yosys and ABC hung on their pipes
In the clean-clone CI run of 2026-12-23 the flow bench sat for 15 min in the stock flow's first
ABC pass of synthesis: yosys blocked reading ABC's pipe, yosys-abc blocked in select on its
input, both at 0 % CPU, as in the stock flow's problem report "yosys-abc deadlocks on Ubuntu
24.04 (glibc 2.39) when invoked via pipe". Four runs before it had passed. Ending yosys-abc gave
"ABC failed with status F", and the three flow rows had no value. Fix: tools/flow.tcl runs the
flow under stdbuf -oL -eL, so every tool of it, yosys-abc too, writes a line at a time and its
prompt reaches yosys; the flow then passed (tools/flow.tcl, 188 s, setup 598.67 ns, hold
0.11 ns, 0 violations) run alone. It is not the cure: the next clean-clone CI run hung the same
way under stdbuf while conv loaded every core.
Likely cause (found later on 2026-12-23): tools/flow.tcl set TMPDIR to a folder of its
own run folder, which in a clean clone is a deep path, and yosys writes ABC's script and files
under TMPDIR; signoff's runner gives its own tools TMPDIR=/tmp for a hang of ABC on a long
TMPDIR. Fix: tools/flow.tcl keeps the TMPDIR it is given (/tmp under
signoff and .ci/run). The hang was not made again on demand: a sweep of TMPDIR lengths from 35
to 280 characters, on a small design and on the stock flow's synthesis of strap_ctrl, with and
without every core loaded, never hung, and stdbuf stays. What the fix is worth is read from the
clean-clone CI runs that follow (README, run time).

## flow: an empty routing report or DRC database read as 0 violations
A review of tools/flow.tcl found that it counted the violation entries of detailed routing's
report and the findings of the KLayout DRC database, so an empty, cut or re-formatted file gave 0
violations, a pass (a 0-byte typed-in report stood for a clean route in the tests). Cause: each
figure had one source and nothing to hold it against. Fix: the report's count must equal the
router's final count in its own log (5_2_route.log), and the database's findings must equal the
stock flow's 6_drc_count.rpt; a missing or garbled log or count, or a disagreement, fails; known
answers in tests/measure/flow.tcl for each way.

## model: four equations short of the transistors
A review of model/strap_model.sv and its block runs found: the sensed current during start-up
left out the load's charging current C dV(RES)/dt, which the pass device and its replica carry
(the effect that once made the 1.21 MOhm straps read 1 on the transistors); model/trips_tb.sv
waited for the start-up of the 1.21 MOhm end, though the 30.1 kOhm end is ready later, and did
not check that RES was ready before its bisection; the DAC's all-off leakage, measured by the idac
run, was dropped; and one comparator offset, the first threshold's, stood for all seven. Cause: the
equations followed the plan's V(RES)/R and the first threshold only. Fix: the start-up run prints
its load (startup_cload_pf) and the model adds C times the slope of its rise; trips_tb waits for the
latest ready time of the table and stops if RES is not ready at either end; idac_leak_na is added
to IDAC while ENA is high; cmp_offset_na is a table of seven offsets against the IDAC each threshold
trips at, interpolated. The model bench at tt went from agree_pct 0.1986 % to 0.0035 % (almost all
of it the offset table; signoff sim signoff/mitre_strap.toml model --corner tt, model against
transistors with the sense core extracted).

## benches: logic inputs from ideal sources
The read of the change found the DAC bits of reg, stab, startup and thresh (and of the model's
copies of them) tied straight to ideal sources at the level shifters' inputs, and sense driving
ENH and the DAC's BN lines from ideal sources at VDD in place of ls_up, with icmp's output
loaded by 10 fF in place of ls_dn. Cause: the decks were written before the rule of real source
impedance between blocks was applied to static logic levels, and the model's decks copied them.
Fix: benches/code7.spice (the wait's code 7), benches/bits.spice (bits the deck sets) and
benches/sense_logic.spice (ENA and the bits through ls_up) drive every logic input through a
gate's 2 kOhm, shared by the sign-off decks and the model's; sense's comparator drives ls_dn.
At tt the sense error (0.0996 %) and the seven trips (1.7587 to 38.0646 uA) came out as in the
CI run of 4f7084a (signoff sim ... sense and thresh --corner tt).

## reg_ota: RES kicked up at power-down
The datasheet's start-up curve showed RES above VREF after ENA falls; the startup runs of the CI
run of fa34ea5 give up to 1.894 V at ss_cold with 1 pF at 1.21 MOhm, above VREF + 14 mV for
12.9 us. Cause (read from reg_ota's netlist, not yet shown by a run): the pull-up that takes PG to
VDD when ENH falls couples the step through Cc (about 25 pF, through Rz) into RES, which then
decays through the strap. No row bounds RES after DONE. Fix: not made; a change of the
power-down sequence needs the plan reviewed first (signoff/pending, powerdown_res).

## strap_ctrl: first decision before RES is ready at WAIT = 24
With the search stepped down from threshold 7 and WAIT = 24, the logic bench at tt failed three
checks on one case (30.1 kOhm x 1.01, VREF 1.386 V read code 6, DONE three edges late). The model,
fed by the tt block runs, has RES ready 63.5 us after ENA at 30.1 kOhm and 38.6 us at 1.21 MOhm,
so threshold 7 is read 24 us after ENA with V(RES) at about 74 % of its value, and the load's
charging current (about 4 uA into 100 pF) nearly makes up the rest. Cause: the start-up of the
first cut of reg_ota, not the sequence. With WAIT = 60 set in a copy of the RTL, the same bench on
the same block runs gave no failure, and conv at tt (30.1, 107 and 1210 kOhm, 100 pF, both VREF
ends) was right at either WAIT. Fix: none in the logic. WAIT stays 24 until the faster start-up is
measured, and is then set from its ready time.

## logic bench: CMPL could not be forced past the model
A bench case that holds CMPL low except over one clock edge, to pin down the sampling edge, did not
elaborate in Icarus: a variable driven by the model's output port cannot also be forced. The
harness now takes the model's output on its own net and selects CMPL from it or from a level that
a bench sets.

## reen: the second conversion stopped at once
The re-enable bench stops at the first DONE, moves EN's source and resumes. In a small trial deck
of this method the stop condition was still true on resume, so the run paused again at once. The bench now deletes the
first stop and sets a second one that also needs the time to be past EN's second rise.


12.9 us. Cause: the pull-up that takes PG to VDD when ENH falls couples the step through Cc into
RES, which then decays through the strap. Fix: ENHB now turns on MPDR (RES to VSS, 1/1) and
MPDT (TAIL to VSS), and MPU is 0.5/2 in place of 2/0.5, so PG rises slower than RES is pulled
down. With MPDR alone and the old MPU, RES still rose 15.6 mV above VREF at tt, 30.1 kOhm and
1 pF, where PG has the longest way to VDD (signoff sim startup at tt, schematic). The startup bench
now prints pd_mv (highest V(RES) - VREF after ENA falls, bounded by the row powerdown_res) and
pd_low_us (time until RES stays below 50 mV): at most 0.24 mV and 1.8 us over tt, ss_cold and
ff_hot at both strap and load extremes. MPDR leaks 5.6 pA at ff_hot while the reader is on
(stab at ff_hot), against 1.2 nA allowed (0.1 % of the 1.21 MOhm strap current).

## reg_ota: the loop crossed on the PG pole with Rz in segments
With Rz (200 kOhm rsil) drawn as ten series segments, the regulation loop had 36.0 deg at
ss_cold, 174 kOhm and 3 pF (a hand deck of the stab bench, sense core extracted). gm1 was
7.81 uS and Rz 177.6 kOhm there, so gm1 Rz = 1.39: above the nulling zero the loop gain
flattened above 1 and crossed 0 dB near 1.1 MHz, on the PG pole and on Rz's own distributed RC.
Fix: a lower gm1 (pair 5/20 on one 1 uA tail unit, 4.2 uS at tt) with Rz 145 kOhm in ten
segments and Cc 27 pF, so gm1 Rz is 0.57 to 0.75 over the corners and crossings and the loop
crosses near gm1/Cc, at 15 to 31 kHz. A first try with pair 8/20 and Cc 25 pF held the margin
too, but slowed the start-up more (settle 77 us at ss_cold, 30.1 kOhm, 100 pF).

## reg_ota: tail out of saturation at ss_cold
At ss_cold, 3.0 V and VREF 1.386 V the first cut's tail sat at VDS 0.245 V against VDSAT
0.266 V. Cause: a VBN copy has the VDSAT of the bias unit whatever its width, and the 2/10 pair
at 1.5 uA a side needed 1.14 V of VGS. Fix: the pair runs at 0.5 uA a side with a W/L of 0.25,
so its VGS is 0.12 V lower and the tail has 0.13 V of saturation to spare there.

## startup: time step too small with Rz in segments
With Rz drawn as ten rsil segments, every startup run at tt stopped 6.7 ns after the ENA edge
with "timestep too small" (trouble named at the X well junction), at the project's chgtol of
1e-16; ss_cold and ff_hot ran. One lumped rsil ran, and so did 1e-15, 1e-17 and the default
chgtol; adding 5 fF on each segment node did not help. The options now give chgtol = 1e-17, which
is tighter than the value the extracted core needed at ff_hot.

## startup: overshoot and a slow start with the lower gm1
The second-cut amplifier slews PG with 1 uA in place of up to 3 uA. With Cc at 22 pF, RES came
up slew-limited and reached VR still rising, and the loop (51 deg, 20 kHz at 1.21 MOhm and
100 pF, ff_hot) let it overshoot by 21.5 mV, against the 14 mV of startup_peak (signoff sim
startup at ff_hot, schematic). The overshoot follows the slew rate: 14.1 mV at 26 pF, 11.5 mV at
28 pF (startup by hand at ff_hot), while the settling time at 30.1 kOhm grows with Cc. Cc is
27 pF: peak 13.0 mV at ff_hot and settle 92.0 us at ss_cold, 30.1 kOhm and 1 pF, against
51.1 us at tt in the first cut. Both limits are nearly used up, and at 30.1 kOhm RES is not yet
within 3 mV when ENA falls, so ready_us has no value there. Not fixed here: the start-up slew path
must take RES most of the way, and WAIT must be taken from the start-up after that change.

## conv: 1.21 MOhm with 100 pF reads 1 again at ss_cold
With the slower start-up of the second-cut amplifier, conv at ss_cold with 1.21 MOhm and 100 pF
returns code 1 in place of 0 at both VREF ends (signoff sim conv at ss_cold, one strap, sense core
extracted): RES is still charging the load at the first decision, 60 us after ENH, as in the
entry on WAIT above. conv at ff_hot with 30.1 kOhm and 100 pF reads 7 at 89.3 us at chgtol 1e-17.
Not fixed here: WAIT stays as it is, and the start-up slew path is to bring the 1.21 MOhm ready
time (78.1 us at ss_cold, 100 pF) back under the first decision.

## reg: res_error judged as a figure without its unit
With the second-cut amplifier, err_abs_mv at tt fell to 0.25 mV, and `signoff sim` reported
res_error as not measured, as it once did rail_mv. The reg bench in signoff/mitre_strap.toml now
gives as_printed = ["err_abs_mv"]; res_error is then met at 0.253 mV (signoff sim reg at tt).

## reg_ota: a proportional PG sink rang at start-up
The first slew path compared RES with VR in a PMOS pair sized 1:4 and mirrored the RES side's
current above 0.7 uA, 33 times, into a sink from PG (10 uA at most). At ss cold with 1.21 MOhm
and 1 pF, RES swung between 0.5 and 1.6 V for 20 us and peaked 365 mV above VREF (hand run of the
startup deck, schematic, first-cut compensation). Cause: the sink's gain, about 80 uS, is ten
times gm1, and at 1 pF Cc ties RES to PG, so a sink that pulls PG down first pulls RES down and
turns itself further on. Fix: the sink moved off PG (the two entries below) and its gain came
down.

## reg_ota: a slew sink at PG stepped PG across Rz
A sink from PG, tapered by a 250 kOhm degeneration in the detector pair, ran at 30.1 kOhm and
100 pF as a relaxation: RES fell from 0.94 to 0.69 V between 5 and 6 us (ss cold, hand run).
Cause: Cc's discharge current flows through Rz into PG, so when the sink stops, PG jumps up by
the sink current times Rz (5 uA and 180 kOhm, 0.9 V), the pass turns off and the strap pulls RES
down until the sink starts again. With the detector referred to VREF instead of VR, the sink
also drove RES past VR while VR was still rising (57 mV at 1.21 MOhm and 1 pF). Fix: the sink
draws from NZ, and the detector compares RES with VR.

## reg_ota: a slew sink from NZ to VSS dragged a light RES down
With the sink from NZ to VSS, the startup rows at 1.21 MOhm and 1 pF gave peak_mv = 180 at tt and
289 at ff_hot (signoff sim ... startup --at vref=1.386, schematic, first-cut compensation). Cause:
at 1 pF the sink's current comes out of RES through Cc, so RES stays near 0.2 V until the pass
carries that current, and is then thrown past VR. Fix: the sink and its diode have their source
on RES, so the charge taken off Cc returns to RES and RES moves only with the pass current: 1.0
and 2.1 mV at the same points.

## reg_ota: a narrow slew taper let PG's return lift RES
With the sink tapering to zero at 50 mV of VR - RES (8 uA at most), 1.21 MOhm with 100 pF peaked
at 18.8 mV at tt and 72 mV at ff_hot (signoff sim, first-cut compensation). Cause: while the sink
runs, the pass carries the load's charging current, about 40 uA against 1.15 uA in regulation,
so PG ends the slew about 0.6 V below its final level (ff hot). Only the OTA can raise PG, and
while it does, RES follows PG through Cc. A taper from 0.36 to 0.18 V brought the peak to 6.3 mV.
On the second-cut compensation (one 1 uA tail unit, Cc 22 pF) the same path gave 18, 65 and
143 mV at ss cold, tt and ff hot, because the OTA now raises PG with 1 uA at most. The merged
compensation with no slew path gives 12.1 mV at tt and 21.7 mV at ff hot at that point (hand
runs of the startup deck, VREF 1.386 V). The sink is now 2 uA at most and tapers from 0.7 V to
zero at 0.36 V: 11.9 and 22.7 mV, the same as without it. With Cc at 27 pF the peak is 13.5 mV
at ff hot (VREF 1.386 V, signoff sim), inside the row by 0.5 mV. A stronger sink needs the OTA
to raise PG faster than its 1 uA tail allows.

## reg_ota: a PG pull-up against overshoot was on in regulation
A second detector (PMOS pair, RES against VR, threshold 0.55 of a 1 uA tail) drove a 40 to 1
mirror that sourced into PG once RES rose above VR. At ff hot with 1.21 MOhm and 100 pF it cut
the start-up peak from 22.7 to 12.1 mV, but it also sourced 23 nA into PG in regulation and held
RES 5.9 mV below VR (hand runs, second-cut compensation). With the threshold at 0.7 of the tail
it still sourced 4 nA and the peak was back at 22.4 mV. Cause: the pair's systematic offset at
ff hot is as large as the window between the 14 mV row and regulation. Not kept.

## startup: the enable edge stalled at ff hot with the 8/4 follower
With the start-up follower MST at 8/4, the weak MPU and the slew path, the two 1 pF runs of startup
at ff hot with VREF 1.4 V stopped 6.5 ns after ENA with "timestep too small" (chgtol 1e-17); with
VREF 1.386 V they ran. The same deck ran with any one of the old soft-start resistor, the follower
at 8/20 or no slew sink. MST is back at 8/20, which costs under 1 us of ready time (ss cold,
30.1 kOhm, 100 pF: 71.6 us against 70.3 us), and every startup run at tt, ss cold and ff hot runs.
After the merge of Cc 27 pF the stall came back at 1.21 MOhm (ff hot, VREF 1.4 V, 1 pF). RSS of
308 kOhm in place of 267 kOhm, or 50 fF more on DA, each let it run; RSS is now 308 kOhm (tau 2.2 us
at ss cold), and every startup run at tt, ss cold and ff hot, both VREF ends at ff hot, runs.
The stall has no cause found in the circuit: h-loop's amplifier alone runs at that point.

## startup: the 30.1 kOhm end waits for the loop's small-signal settling
On the first-cut compensation with the slew path, RES at 30.1 kOhm and 100 pF was within 70 mV of
VREF 12 us after ENA (ss cold), and then settled with a time constant of about 9.5 us, where
Cc / gm1 predicts 3.5 us; ready_us was 39.9 us against the 22 us that a 50 us conversion needs.
The cause was not traced. On the second-cut compensation the loop crosses 0 dB at 22 to 29 kHz at
ss cold (stab, both strap ends, 1 to 100 pF), a settling time constant of about 6 us, and the
slew path hands over 0.36 V short of VR, so ready_us was 71.5 us at 30.1 kOhm and 100 pF (ss cold,
VREF 1.386 V, signoff sim) with Cc 22 pF, against 88.1 us without the slew path (hand run of the
startup deck). With Cc 27 pF it is 87.9 us, where the amplifier without the slew path is not
ready before ENA falls. VR is within 3 mV of VREF 12 us after
ENA at ss cold. Not fixed: a ready time of 22 us needs a faster loop, or an OTA that can raise PG
as fast as the slew path lowers it.

## startup: slower start-up with the lower gm1
The second-cut compensation slews PG with 1 uA in place of up to 3 uA, so start-up got slower:
settle 71.8 us and ready 87.3 us at tt, 30.1 kOhm and 1 pF, against 51.1 and 65.3 us in the
first cut (startup by hand, same deck). The start-up slew path is to restore it; WAIT must be
taken from the start-up after that change.

## reg_ota: start-up overshoot grew with a faster tail
With the tail raised to 2.5 uA (pair 4/20, Cc 31 pF, Rz 100 kOhm in ten segments), the start-up
peak at 1.21 MOhm, 100 pF and VREF 1.386 V rose to 14.3 mV at tt and 24.7 mV at ff_hot, against
12.1 and 21.7 mV with the 1 uA tail (signoff sim startup, schematic with the sense core
extracted). Cause: at that load the soft start outruns the OTA, so RES climbs at the slew rate
(0.08 V/us, tail over Cc) for most of the ramp, and the overshoot is set by how the loop leaves
slewing, which is its phase margin there (47.4 deg at ff_hot). A smaller Cc (26 pF) made it
33.0 mV at 43.4 deg. Fix: keep the 2.5 uA tail and lower gm1 instead, with Cc at 35 pF. At
ff_hot the peak went from 16.4 mV (pair 4/20, Rz 115k, 52.4 deg) to 11.5 mV (3/20, Rz 131k,
57.3 deg) and 6.0 mV (2/20, Rz 160k, 64.6 deg). The pair is 2.2/20 with Rz 10 x 940 um,
because 2/20 left the tail only 103 mV of saturation at ss_cold, 3.0 V and VREF 1.386 V, and
Rz had to come down to keep gm1 Rz below 0.8 at ff_hot_wcs (0.886 with 10 x 1010 um). It
gives 9.6 mV at ff_hot with 60.2 deg, and gm1 Rz 0.78 at ff_hot_wcs.

## reg_ota: tail bias of its own
A tail of 2.5 uA copied from VBN would have the bias unit's VDSAT (0.27 V at ss_cold) whatever
its width, and the narrow pair needs more VGS at 1.25 uA a side. Fix: the tail MT1 (50/1) is
five times its own diode MB4 (10/1), fed with 0.5 uA by a half VBN unit (MB1) through a PMOS
mirror (MB2, MB3). Near weak inversion the tail keeps 119 mV of saturation at ss_cold, 3.0 V and
VREF 1.386 V. Doubling the W/L of MT1 and MB4 gained only 1.3 mV there, so the smaller pair was
kept. The leg stops with VBN at power-down, and MPDT still holds TAIL. The margin is not held
hot: at ss_hot_3v0 with VREF 1.386 V it is 68 mV (stab at the crossing, 1.21 MOhm, 100 pF),
which is still open.

## startup: the input pair limits the slew at 30.1 kOhm
The 2.5 uA tail does not make the 30.1 kOhm start-up faster: settle 86.2 us at ss_cold, 1 pF
and VREF 1.386 V (startup at ss_cold, schematic with the sense core extracted), and RES is still
5.2 mV low at 101.9 us, so no ready time is printed (98.5 us at tt, 100 pF). Cause: the pair,
sized for a low gm1, cannot pass the whole tail at VR = 1.386 V. In a run by hand of that point
with pair 2.5/20, TAIL sat at 0.1 V for about 30 us while MN2 carried about 1.3 uA, so RES
climbed at 0.037 V/us, and the approach that followed had a time constant near 13 us. At a
fixed crossover the current the pair can pass is capped by its overdrive headroom, whatever the
tail, so the OTA alone cannot reach the 0.1 V/us of the plan. The start-up slew path that
bypasses the pair is still needed.

## startup: the slew path on the 2.5 uA tail hands over too far from VR
After the merge of the slew path (sink 2 uA at most, taper from 0.7 V to zero at 0.36 V of
VR - RES) onto the 2.5 uA tail with Cc 35 pF, ready_us at ss_cold, VREF 1.386 V was 95.9 us at
30.1 kOhm and 1 pF and 93.2 us at 100 pF (signoff sim startup, schematic with the sense core
extracted). Cause: below the sink's threshold only the OTA's small-signal settling is left, with
a time constant near 14 us at ss_cold (Cc / gm1 raised by the drop across Rz), so every 0.1 V of
hand-over costs about 15 us. A lower threshold and a stronger sink shorten it, but the ff_hot
peak at 1.21 MOhm and 100 pF, 9.5 mV with the merged path, rises fast with both (hand runs of the
startup deck, VREF 1.386 V, RD length and sink ratio):

| RD | sink | threshold | ff_hot peak | ss_cold ready, 30.1k, 1 pF |
|----|------|-----------|-------------|----------------------------|
| 1400 um | x4 | 0.36 V | 9.5 mV | 95.9 us |
| 1000 um | x8 | 0.26 V | 10.4 mV | 87.4 us |
| 800 um | x8 | 0.21 V | 12.1 mV | 85.1 us |
| 600 um | x4 | 0.15 V | 11.5 mV | |
| 400 um | x16 | 0.10 V | 74.4 mV | 70.4 us |
| 300 um | x2 | 0.08 V | 13.5 mV | |

The kept sizes are RD 1000 um (515 kOhm) and the sink x8 (MSK 8/2, 4 uA at most): ready 87.4 us
at 30.1 kOhm, 1 pF and 53.2 us at 1.21 MOhm, 100 pF (ss_cold), ff_hot peak 10.4 mV. The 65 us that
a 100 us conversion needs at 30.1 kOhm is still missed. It needs a threshold near 0.07 V at ss_cold,
which the rppd threshold (0.5 uA through RD) cannot give without dropping as low at ff_hot.

## startup: 30.1 kOhm not ready by 100 us at the hot crossings
With the kept slew path (RD 515 kOhm, sink x8), the 30.1 kOhm runs at ss_hot_3v0 and ff_hot_wcs
have no ready_us, although startup_settle is met (87.0 and 80.1 us at 1 pF, VREF 1.386 V, signoff
sim crossings startup, schematic with the sense core extracted). At ff_hot_wcs RES is 0.40 V low
20 us after ENA and then closes with a time constant of about 18 us, to 5.1 mV low at 101 us. At
ss_hot_3v0 it is 7.3 mV low when ENA falls. Cause: the same small-signal tail as at ss_cold, slower
hot, where gm1 is lowest and Rz highest (gm1 Rz 0.78 at ff_hot_wcs), and with the hand-over
further from VR at res wcs, where RD and so the sink's threshold are highest. The 1.21 MOhm runs
there are ready at 82.4 and 76.0 us (1 pF). Not fixed: a threshold that falls with temperature, or
a faster loop, is needed.

## reg_ota: a larger detector tail for a stronger slew sink
Doubling the detector tail (MDT 8/20, 2 uA) with RD 515 kOhm and the sink x8 raises the sink to
12 uA at most with the same slope near its threshold. It brought ready_us at ss_cold, 30.1 kOhm,
1 pF to 82.8 us (87.4 us before) and at 1.21 MOhm, 100 pF to 48.8 us, but the ff_hot peak at
1.21 MOhm and 100 pF rose to 17.2 mV (hand runs of the startup deck, VREF 1.386 V). Cause: the
MDP2 side's VSG grows with the tail, so the threshold moves closer to VR. With the threshold
moved back (MDT 8/20 with RD 720 kOhm, MDT 6/20 with RD 620 kOhm) the ff_hot peak was 10.3 and
10.6 mV and ready_us 88.8 and 87.3 us, no better than the kept sizes: at this loop the ready time
at 30.1 kOhm follows the threshold, and the ff_hot peak sets how low the threshold can go. Not kept.

## reg_ota: a faster loop overshoots at 1.21 MOhm and 100 pF
With the slew path merged onto the second-cut amplifier, the tail was raised to 3 uA (MT1 60/1,
six times MB4) and the pair widened to bring gm1 towards the first cut, with Rz shortened to hold
gm1 Rz and Cc at 35 pF. Pair 4.4/20 with Rz 10 x 500 um gave gm1 6.6 uS and 38.4 deg at ff hot,
1.21 MOhm and 100 pF (stab, schematic), so loop_pm missed. Pair 3.6/20 with 10 x 620 um gave
47.0 deg there and gm1 Rz 0.72 at ff_hot_wcs, and ready_us at ss cold fell to 68.0 us at
30.1 kOhm and 61.6 us at 1.21 MOhm (100 pF, VREF 1.386 V), but RES overshot by 27.1 mV at ff hot,
1.21 MOhm and 100 pF (startup, schematic). Cause: the overshoot there follows the loop's phase
margin, not the slew path (the same run with the sink cut to a minimum device gave 21.8 against
22.2 mV at pair 3.0/20), and RES rings at about 20 kHz, the crossover. At ff hot, 1.21 MOhm,
100 pF the figures were:

| pair | Rz segment | gm1 (uS) | gm1 Rz | phase margin (deg) | peak (mV) | ready (us) |
|---|---|---|---|---|---|---|
| 3.6/20 | 620 um | 6.05 | 0.54 | 47.0 | 27.1 | 75.0 |
| 3.0/20 | 680 um | 5.55 | 0.54 | 50.3 | 22.2 | 76.4 |
| 2.4/20 | 760 um | 4.98 | 0.54 | 54.3 | 17.0 | 63.4 |
| 2.4/20 | 840 um | 4.98 | 0.60 | 56.3 | 14.0 | 64.1 |
| 2.2/20 | 860 um | 4.77 | 0.59 | 57.5 | 13.0 | 65.7 |

Fix: pair 2.2/20 on the 3 uA tail with Rz 10 x 860 um (gm1 Rz 0.78 at ff_hot_wcs). Cc cannot go
above 35 pF and Rz cannot rise further within the gm1 Rz rule, so at 1.21 MOhm and 100 pF the
crossover, and with it the 30.1 kOhm settling, stays near the second cut's. Not fixed: ready_us
at 30.1 kOhm is 84.4 to 87.3 us at ss cold and 76.3 to 79.8 us at ff hot.

## startup: a lower slew-path threshold buys little at 30.1 kOhm
Halving the margin at which the sink stops (MDO 1.2/20 in place of 2/20, about 0.3 uA) took ready_us
at ss cold, 30.1 kOhm and 100 pF from 84.6 to 79.9 us, and raised the overshoot at ff hot,
1.21 MOhm and 100 pF from 13.0 to 14.6 mV, above the 14 mV row. Cause: below the hand-over the
approach is the loop's small-signal settling, which the sink does not shorten. MDO stays 2/20.

## reg_ota: the 3 uA tail loses saturation margin hot
With pair 2.2/20 on 3 uA, MT1 keeps 100.2 mV of saturation at ss_cold (VREF 1.386 V, 174 kOhm
and 1.21 MOhm), 90.0 mV at ss_cold_bcs and only 30.0 mV at ss_hot_3v0 (stab, schematic, VREF
1.386 V), against 68 mV on the 2.5 uA tail. Cause: the narrow pair needs more VGS at 1.5 uA a side,
and the tail's own VDSAT rises hot. Not fixed: a wider pair would give the headroom back, but it
costs phase margin at ff hot, 1.21 MOhm and 100 pF (see the overshoot note above), so it needs a
zero that tracks gm1 or a pair degenerated to hold gm1 while it passes the whole tail.

## reg_ota: every compensation that met gm1 Rz < 0.8 started up too slowly
Three second-cut amplifiers held the loop with Rz in ten segments and gm1 Rz at 0.43 to 0.78 over
every corner and crossing: pair 5/20 on a 1 uA tail with Cc 27 pF, pair 2.2/20 on a 2.5 uA tail
from its own low-VDSAT leg with Cc 35 pF, and the same pair on 3 uA with Rz 10 x 860 um (loop
margin at least 51.5 deg everywhere; signoff sim stab, sense core extracted). Each was tried with
the start-up slew path, and RES at 30.1 kOhm was ready only 90.9, 87.4 and 87.3 us after ENA at
ss_cold (76 to 83 us at ff_hot), and never within the 100 us run at ss_hot_3v0 and ff_hot_wcs.
With WAIT taken from that, EN to DONE would pass 100 us. Cause: at 1.21 MOhm and 100 pF the
start-up overshoot follows the loop's phase margin there, so gm1 / Cc must stay low, and after the
slew path hands over RES settles on the loop's own time constant of 7 to 14 us. A wider pair with
more gm1 overshot by 17 to 27 mV at ff_hot, and a lower hand-over threshold by 14.6 mV or more.
Fix, for now: the first cut's amplifier (pair 2/10, gm1 7.2 uS) with its 200 kOhm Rz drawn in ten
segments, the slew path, the power-down pull-downs, and a 3 uA tail from a low-VDSAT leg of its
own for the headroom. The slew path kept is its first form (an 8 uA sink tapering from 0.36 to
0.18 V of VR - RES, RSS 267 kOhm, MST 8/20); where the slew-path and tail entries above say "now",
they speak of the amplifier they were tried on. loop_pm_range then holds at 42.2 deg worst (ss_cold, 174 kOhm, 3 pF), with
gm1 Rz at 1.28 to 1.32, and signoff/pending lists loop_second_cut. A zero that tracks gm1, or a
pair that passes the whole tail at VR = 1.386 V while gm1 stays low, are the ways left.

## conv: 50 us from EN to DONE not reached
The stretch needs RES ready 22 us after ENA at 30.1 kOhm and 38 us at 1.21 MOhm. The attempts,
each with its figures in the entries above: a slew sink of 8 uA with a 50 mV taper on the first
cut (39.9 us at ss_cold, 30.1 kOhm, but 72 mV of overshoot at ff_hot); 2 to 4 uA sinks with wider
tapers on each second-cut amplifier (79 to 98 us); a faster loop with a wider pair (64 to 75 us
with 17 to 27 mV of overshoot). The design keeps an 8 uA sink tapering from 0.36 to 0.18 V on the
first cut's amplifier: ready at most 53.3 us at ss_cold, WAIT 56, and EN to DONE 60.3 to 78.3 us
(conv at tt, ss_cold and ff_hot, sense core extracted), the best figure of the attempts. Since
the RC damper on PG (below) the slew path hands over from 0.46 V, ready is 61.05 us, WAIT 65 and
EN to DONE at most 87.3 us. convert_time_stretch is printed as missed.

## startup: the enable edge stalled again at ff hot
With the slew path on the first cut's amplifier, startup at ff_hot with 100 pF and VREF 1.4 V
stopped 6.5 ns after ENA ('timestep too small', trouble named at the X well junction) at
chgtol = 1e-17 through the edge; 1e-18 ran it, in 30 s. The conv, reen and idd decks stay at
1e-17, because the comparator fakes of their known-answer tests stall at 1e-18.

## chgtol: the local setting never took effect
conv, reen and idd set chgtol = 1e-17 until 8 us, stopped there, set 1e-14 and resumed;
startup did the same at 1e-18. Counting the time points of conv at tt (30.1 kOhm, 100 pF) showed
the DAC step after the wait still costing 765 points, as the enable edge did, and a run that
set 1e-14 before its start took 2958 points against 4976. A test at the enable edge settled it:
starting at 1e-17 and setting 1e-14 at 3 us gave the same 767 points in the edge as 1e-17
throughout, and starting at 1e-14 and setting 1e-17 the same 240 as 1e-14 throughout; reltol
behaved alike. ngspice copies its tolerances into the circuit when an analysis starts, and a
resume does not copy them again. So every one of these decks ran at its tight value for the
whole run, and the CPU figures and the earlier entries that credited the local setting (the
entry on the drawn core's stall, the 18 s against 33 s of the entry below as it stood) were of
decks at 1e-17 or 1e-18 throughout.
The decks now set one value before the run. conv at 1e-15 for the whole run: all 192
conversions of the sign-off grid at tt, ss_cold and ff_hot read the right code, EN to DONE within
16 ns of the CI run of 90fc220 at 1e-17 (the interpolated DONE edge at code 2 at ff_hot), and
the CPU time fell from 9737 s to 5088 s (summed over the runs, 8 at a time). reen reads both
codes right at every corner at 1e-15. At the default 1e-14 conv still stops at ff_hot at
4.50994 us ('timestep too small', trouble named at the X well junction) at every strap, and
removing the well models' breakdown terms did not change it; 1e-15 runs them all. startup at
ff_hot stops 6.5 ns after ENA at 1e-15 and at 1e-17 with 1 pF and runs at 1e-16 there (and at
1e-14 with the well models' breakdown terms dropped, which did not help at 1e-15 or 1e-17), so
the stall is a matter of the time step's path and not of the tolerance's size; startup and the
model's start-up keep 1e-18, at which every corner has run.

## stab: driving VR misread the regulation loop
stab drove VREF and took the loop gain as T = H / (1 - H), H = v(RES) / v(VR), which holds only
while reg_ota answers v(VR) - v(RES) alone. The check of the worst point by Tian's probe, a
voltage in series from RES to reg_ota's RES input and a current into RES (a copy of
strap_analog with that input brought out, now benches/strap_probe.spice), read 17.5 deg at
ss_cold, 174 kOhm, 3 pF and 1.10 MHz where stab read 42.2 deg at 1.06 MHz. A transient of the
same deck with a 100 nA step into RES (10 ns edge, 5 ns steps, run by hand) settled it: RES
rings at 1.16 MHz (peaks +3.37, -0.83, +1.79, +0.06, +1.10 mV about the new level) with a
half-cycle ratio of about 0.64, a damping ratio of 0.145, which a second-order loop has at about
16 deg of margin. The long-L pair's gate capacitance and the slew detector couple VR and RES to
other nodes near the crossover, which the old formula neglected. stab now reads the loop by
Tian's probe, and its fakes join their amplifier's input to RES across the probe with a 2:1
divider, so that a bench that used the voltage injection alone reads 80.9 deg at 119.4 kHz
against the known 45.573 deg at 100 kHz. By the probe, at tt, ss_cold and ff_hot, loop_pm_range
is 17.5 to 58.9 deg (147 of 192 points under 40 deg, worst at 3 pF and 174 kOhm) and the locked
loop_pm 28.0 deg at ss_cold, 1 pF, 1.21 MOhm (signoff sim stab, sense core extracted). Every
margin quoted earlier from stab, the three second-cut compensations' included, was of the old
method.

## reg_ota: shorter Rz segments alone (first try at the margin by Tian's probe)
The ten Rz segments cut from 1457 um to 1020, 728 and 400 um each (Rz about 0.7, 0.5 and 0.27
times), in the netlist only, stab by Tian's probe at ss_cold and ff_hot at 1, 3, 10 and 100 pF
and 30.1 k, 174 k and 1.21 MOhm: the worst point at ss_cold went from 17.5 deg (174 kOhm, 3 pF)
to 26.5, 35.7 and 38.7 deg, and at ff_hot from 21.6 to 30.5, 39.1 and 32.1 deg; at 400 um every
point at 1 to 10 pF has 51 deg or more, but 1.21 MOhm with 100 pF falls to 38.7 deg at ss_cold and
32.1 deg at ff_hot (49.1 deg at 1457 um), where the zero of Rz and Cc no longer helps the load
pole. Rz alone does not reach 40 deg everywhere; the schematic keeps 1457 um, and the
compensation (Rz with Cc or gm1) is redone under loop_second_cut.

## reg_ota: the pass stage rang inside Rz, whatever gm1 Rz was
By Tian's probe the regulation loop crossed 0 dB near 1.1 MHz at light loads (17.5 deg at
ss_cold, 174 kOhm, 3 pF), far above gm1 / Cc (about 46 kHz). Hand runs of the stab deck on
reg_ota's netlist edited (copies of the CI run's folders of 1bfe162, sense core extracted, at
ss_cold and ff_hot over 30.1 k, 107 k, 174 k and 1.21 MOhm with 1, 3, 10, 30 and 100 pF) showed
that gm1 Rz was not the lever: with the tail at 1.5 uA (gm1 4.8 uS at ss_cold) and Rz 10 x
900 um (gm1 Rz 0.53) the worst point was still 36.2 deg at 1.1 MHz, and Rz as 215 kOhm of rppd,
with a fiftieth of rsil's distributed capacitance, gave 16.0 deg. Cause: above the zero of Rz
and Cc, Rz isolates PG from Cc, and the pass stage with Rz from its drain back to its gate
(through Cc, a short there) is a loop of its own with the PG and RES poles in it; its gain
grows with Rz, not with gm1. Shorter Rz alone cures it and loses the zero that holds 1.21 MOhm
with 100 pF (the entry above); the 1 uA tail that held both (49.7 deg, Rz 10 x 900 um with a
2 pF damper) let RES overshoot by 155.8 mV at ff_hot, 1.21 MOhm and 100 pF (startup, same
hand runs), because PG then rises too slowly once the slew path stops.

## reg_ota: an RC damper from PG to RES overshot until the slew path handed over earlier
Fix of the entry above: Cf (cap_cmim 55 x 55 um, 4.5 pF) in series with Rf (rppd 100 um, 51 kOhm
at tt) from PG to RES, so that PG follows RES above the Rz Cc zero. Cf alone (1 pF) lifted the
worst point only to 32.9 deg; with Rf in series, 2.4 pF gave 40.3 deg and 4.5 pF 44.5 deg at the
screening points. But the damper loads PG, so PG fell more slowly, RES reached the hand-over
later and faster, and the start-up overshot by 50.9 mV (2.4 pF) and 111.2 mV (4.5 pF) at ff_hot,
1.21 MOhm, 100 pF. A larger detector degeneration (RD 700 to 1000 um, 508 kOhm at tt) and
threshold (MDO 2/20 to 2.5/20, 0.625 uA) hand over from 0.46 V of VR - RES in place of 0.23 V
(DC at tt, PG held at 2.9 V): peak 7.5 mV there. With Rz kept at 10 x 1457 um (gm1 Rz 1.28 to
1.32), hand runs of stab over the whole load box (8 straps by 8 loads at tt, ss_cold and ff_hot)
gave 42.9 deg at the worst point (ff_hot, 1.21 MOhm, 6 pF) against 17.5 before (the
clean-clone CI run of 2662e22 read the same), and 43 deg or
more at ff_hot_wcs, ss_hot_3v0 and ff_hot_3v0 at 1.21 MOhm; a 100 nA step into RES at ss_cold,
174 kOhm, 3 pF (the transient of the same deck, by hand) now peaks once, 1.87 mV above its
final value, and decays without ringing, where the first cut rang at 1.16 MHz (+3.10, -1.10,
+1.52, -0.21 mV about it). At the new worst point (ff_hot, 1.21 MOhm, 6 pF) the same step
peaks once, 6.14 mV above its final value, without ringing, as before the damper (5.42 mV). The cost is start-up time: the earlier hand-over leaves more to the
loop's settling at 30.1 kOhm, so ready_us rose from 53.3 to 61.05 us (signoff sim startup at
ss_cold, VREF 1.386 V, 30.1 kOhm, 1 pF), WAIT from 56 to 65 clocks, and EN to DONE from 78.3 to
87.3 us at the 1.21 MOhm bound (signoff sim conv at ss_cold, VREF 1.386 V, both loads, the
strap extremes' bounds). Nearer 50 deg, larger dampers (5.8 pF) and shorter Rz (10 x 1100 um)
overshot by 21 to 55 mV again with the same detector. Not met: the plan's 50 deg and its
gm1 Rz below 0.8 (loop_second_cut).

## CI time: where a run's time goes
A perf profile of conv at tt put 70 % of the time in the PSP model's evaluation: the time of a
run is its Newton iterations times 291 PSP devices, 135 of them in the nine level shifters. The
points of a conversion sit at its edges (about 770 at the enable edge and at each DAC step at
chgtol 1e-17, 240 at 1e-14, 30 a clock period in between), so the chgtol that never relaxed
(the entry above) cost a factor of 1.7 to 2. Operating points cost more than sweep points: one
takes 1100 to 2300 iterations (the direct Newton attempt fails after itl1 = 500, then dynamic
gmin stepping to 1e-15) and 1.1 to 3.4 s at tt, so the DC and AC benches went by their count of
operating points: reg now sweeps all 24 straps in one DC sweep of an index (the strap is Ohm's
law on the value it picks; the same err_abs_mv, offset_mv and ibias_v to five digits at tt,
ss_cold and ff_hot and in three mismatch samples, 5 to 9 s a run against 21 s), tdyn alters
its strap and DAC sources in place where a reset rebuilt the circuit (0.68 s each, 14 a run; the
same decide times to six digits at the three corners), and stab reads the amplifier's operating
point from its first AC analysis. The idd known-answer test took 1.6 to 2.9 min because the fake
comparator toggled on the solver's noise at code 0 with RES held at VSS after DONE (10,000 time
points a microsecond); an offset of 0.1 nA (0.6 % of one unit) stops it, and make test went
from 5.7 to 1.4 min. itl1 = 100 would save 400 iterations an operating point with the same
solution (five decks at three corners); it was not taken, since the configurations' itl1 = 500
mends an earlier operating-point failure and only a whole CI run could show it safe.

## CI time: the sense loop at every load-box point, and the block runs one after another
In the clean-clone run of 2662e22 (37.3 min) the faults stage took 355 s, all of it the planted
DAC bit's fault, whose row (model_trip7) runs the model bench at three corners two at a time:
each corner ran its five block decks one after another (startup 61 s, sense 27 s, icmp 25 s,
reg 18 s, idac 13 s at ff_hot) before the thresh run. And stab computed the sense loop (two AC
sweeps to 10 GHz, half of a run's 8.6 s at tt) at all 192 points of the load box, where only
the twelve points of the specification's rows read it. Fix: tools/lib/blocks.tcl starts the
block decks side by side and waits for each (a failed one is still named; a short test runs a
good and a failing deck together), so the model and logic benches at tt took 2.1 min in place
of 3.4 min (signoff sim model logic, the same agree_pct of 0.0035 %); and stab takes
sense_loop = 0 from the load-box row, which then prints the same reg_pm_deg (signoff sim stab
at tt: 44.0 deg at 10 pF, 1.21 MOhm, each point equal to the row's run with the sense loop).
The clean-clone CI run of 11e8c29 took 33.2 min against 37.3: the faults stage 234 s against
355 s, the spec stage 1654 s against 1769 s, stab 1237 s of summed run time against 2085 s.

## CI time: the same design took 43.9 min in one run and 59.4 min in the next
The clean-clone run of cdd507b took 43.9 min and the one of e93b760, which changed only documents,
59.4 min. Every bench was slower in the second run (summed run time conv 7083 to 8812 s, startup
3264 to 4572 s, tdyn 2116 to 3047 s, reen 803 to 1322 s), so no one bench or stage caused it.
Confirming runs: the deck of startup, tt, 100 pF, 1.21 MOhm, mismatch sample 1, which took 28 s in
the first run and 43 s in the second (deck written to log closed, so at most that much CPU time), was run again alone on the idle machine (one thread, its own
run folder). It gave the same figures to the printed digit and took 38.2, 41.4 and 43.4 s of user
time. The time of one unchanged deck thus moves by half from run to run on this machine,
whatever else runs beside it. The cause is the machine's speed per thread, not the decks or the
scheduling of the runs. The fix is none in the project: a CI time names its run (ci_time gives both
runs).

## startup: a part at three sigma of offset overshot the RES window at ff_hot
The row startup_peak_3sigma (the startup bench's peak_mv at 1.21 MOhm and 100 pF, mean plus three
sigma of 30 fixed-seed samples) read 19.74 mV at ff_hot against 14 mV, and 9.86 and 8.46 mV at tt
and ss_cold (signoff sim startup --samples 30, VREF 1.4 V, sense core extracted, other blocks
schematic). Past its own settled value RES overshot by 4.1 to 14.3 mV over the samples at ff_hot,
and the settled offset had a sigma of 2.25 mV, so three sigma of offset alone took 6.75 mV of the
window.

Cause, from confirming edits on sample 9 (14.3 mV past its settled value, 5.7 mV on the nominal
part): with the kit's mismatch left on in reg_ota alone the overshoot was 14.2 mV, and with it on
everywhere but reg_ota 5.8 mV. Within reg_ota the tail mirror (MT1, MB1 to MB4) alone gave 9.2 mV
and the sink's mirror (MND, MSK) alone 8.8 mV; the pair, the mirror, the detector pair and the
passives each left it at 5.6 to 5.7 mV. (Mismatch was switched off device by device with the
models' mm_ok = 0, in a copy of the kit's mismatch models whose off setting divides the variation
by 1e9, so that every other device keeps its random draw; with the kit's own setting the results
of the groups did not add up, so it changes the other devices' draws.) The nominal part sat at the edge of a cliff: at ff_hot a sink 20 %
stronger overshot by 14.9 mV and 20 % weaker by 5.4 mV, a tail 10 % weaker by 9.1 mV and 10 %
stronger by 3.9 mV, a later hand-over (RD 800 um) by 20.9 mV. A sink that runs too long or a
tail too weak to raise PG in time leaves Cc discharged past its settled charge when RES reaches
VR, and the loop, at its least damped point of the load box (44.5 deg), carries RES past its
settled value and back over 20 to 40 us. A weaker sink alone does not help: the 2/10 pair then
leaves about 5.5 mV of overshoot at ff_hot, which with the 2.25 mV sigma of offset still fails.

Hand runs of the startup and stab decks (ff_hot, 1.21 MOhm, 100 pF: the nominal part and samples
9, 17 and 11, the three worst; ready_us at ss_cold, 30.1 kOhm, 1 pF, VREF 1.4 V; the worst margin
by Tian's probe of eight points, ff_hot at 1.21 MOhm with 3, 6, 10 and 100 pF among them):

| change from the design before | overshoot, nominal | samples 9, 17, 11 | ready_us | margin |
|---|---|---|---|---|
| none | 5.6 mV | 14.3, 12.9, 11.6 mV | 61.0 us | 42.9 deg |
| pair 4/10 | 0.5 | 14.7, 12.6, 11.4 | 52.5 | 34.7 |
| pair 4/10, sink x12 | 2.7 | 2.6, 2.2, 2.4 | 53.9 | 34.7 |
| pair 4/10, sink x12, Cf 6.5 pF | 6.5 | 16.7, 15.4, 14.6 | 55.2 | 37.0 |
| pair 3/10, sink x12 | 3.9 | 4.3, 3.9, 4.1 | 57.1 | 38.1 |
| pair 4/10 with 43 kOhm degeneration, sink x12 | 5.7 | 6.2, 6.0, 6.0 | 67.5 | 43.9 |
| sink x12 | 5.6 | 6.4, 6.0, 6.1 | 62.5 | 42.9 |
| pair 4/20, sink x12 | 5.4 | 6.3, 5.9, 6.0 | 62.0 | 42.4 |
| pair 4/20, sink x12, Rz 10 x 1700 um | 2.7 | 2.1, 2.2, 2.2 | 65.5 | 40.8 |
| pair 4/20, sink x12, Rz 10 x 1600 um, Rf 150 um, tail 3.3 uA, RD 900 um | 2.9 | 2.2, 2.2, 2.3 | 61.4 | 42.1 |
| the same with the mirror 4/12 (kept) | 3.2 | 2.7, 2.7, 2.8 | 62.0 | 42.0 |

Fix: the pair 4/20 halves the pair's share of the offset, and Rz of 10 x 1600 um with the 3.3 uA
tail damps the approach at 1.21 MOhm and 100 pF, so the sink can be weaker (x12, RD 900 um) and
far from the cliff; Rf of 150 um gives back the margin that the longer Rz costs at light loads,
and the mirror 4/12 sits 0.15 V into saturation at ff_hot, 1.21 MOhm, where the 4/20 mirror had
35 mV with the larger tail. signoff sim startup at tt, ss_cold and ff_hot (30 samples, VREF 1.4 V)
gives startup_peak_3sigma 6.03, 4.90 and 8.06 mV, the overshoot past the settled value 1.5, 0.5
and 3.2 mV with a sigma of 0.04, 0.03 and 0.28 mV; res_offset_sigma is 1.44 mV (2.34 before),
res_error 0.95 mV, loop_pm 43.7 deg and loop_pm_range 41.99 deg (ff_hot, 1.21 MOhm, 6 pF; 42.9
before), all by signoff sim on the schematic with the sense core extracted. The cost is 1 us of
start-up: ready_us at ss_cold, VREF 1.386 V, 30.1 kOhm, 1 pF is 62.04 us (61.05 before), so WAIT
is 66 clocks.

## chgtol and WAIT as they stand
The configurations give ngspice's default chgtol (1e-14). conv, reen and idd set 1e-15 for
the whole run and startup and the model's start-up 1e-18, because Newton's method fails at the
fast ENH edge at the default on some corners and netlists (the entry above). WAIT is 66 clocks,
from the start-up bench's latest ready time at ss_cold (62.04 us, 30.1 kOhm, 1 pF, VREF 1.386 V)
with CLK 5 % fast, and STEP is 3. DONE comes WAIT + 5 + 3 (7 - max(c, 1)) clocks after EN for
code c.

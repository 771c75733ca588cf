# mitre-strap

mitre-strap is a resistor-strap configuration reader for an optical-link transceiver, on IHP
SG13G2. When EN rises it holds one external 1 % resistor at VREF, senses the resistor's current
through a replica of the pass device, steps a current DAC through seven thresholds and returns a
3-bit code with DONE. The code selects the link's operating mode.

The replica sense is what sets the design apart: a unit copy of the pass device, whose drain a
second amplifier pins to the RES voltage, carries exactly one eighth of the pin current without
any resistor in the signal path.

```
          VREF --[switched RC soft start]-- VR                 VDD
                                             |                  |
 IBIAS -> [bias] --VBN,VBNC--> [reg_ota] --PG--+--> [sense_core: pass x8 | replica x1 | sense OTA + cascode]
             |  \                  ^ Cc+Rz,RfCf|        |  RES (pin)            | ISR = I(RES) / 8
             |   VBP               |___________|________|                       v
             |                                                     [sense_div 2:1] -- ISNS = I(RES) / 16
             +-- IDREF 1 uA --> [idac 8 bit, LSB 15.625 nA] -- IDAC             |
                                  ^ 8 x ls_up (Y, YB)        |                  |
                                  |                   [icmp: IDAC against ISNS] -- CMPO
 EN, CLK --> [strap_ctrl, SystemVerilog, VDDL] <-- CMPL <-- [ls_dn] <-----------+
               |-- dac[7:0] --> ls_up x8   |-- ena --> ls_up --> ENH (every analog enable)
               |-- CODE[2:0], DONE
```

## Results

<!-- results: written by make datasheet (tools/datasheet.py) from the last sign-off run; do not edit -->

From `signoff run` of 2026-12-25 15:51 UTC (signoff/mitre_strap.toml PASS, signoff/sense_core.toml PASS); every figure's view is in the last column, and doc/datasheet.md has the same rows with their runs.

| row | limit | worst | unit | where | status | view |
|---|---|---|---|---|---|---|
| res_error | at most 14 | 0.95248 | mV | ff_hot vref=1.386 | met | transistors: sense core extracted, other blocks schematic |
| res_offset_sigma | at most 4.667 | 1.4437 | mV | ff_hot, sigma of 30 samples | met | transistors: sense core extracted, other blocks schematic |
| sense_error | at most 1.5 | 0.32004 | % | ff_hot vref=1.386 | met | transistors: sense core extracted, other blocks schematic |
| loop_pm | at least 40 | 43.741 | deg | ff_hot cload=100p rstrap=1210000 | met | transistors: sense core extracted, other blocks schematic |
| sense_loop_pm | at least 40 | 71.798 | deg | ff_hot cload=1p rstrap=1210000 | met | transistors: sense core extracted, other blocks schematic |
| startup_peak | at most 14 | 4.1772 | mV | ff_hot cload=100p rstrap=1210000 | met | transistors: sense core extracted, other blocks schematic |
| startup_peak_3sigma | at most 14 | 8.0615 | mV | ff_hot cload=100p rstrap=1210000, 3sigma of 30 samples | met | transistors: sense core extracted, other blocks schematic |
| startup_settle | at most 100 | 46.064 | us | ss_cold cload=1p rstrap=30100 | met | transistors: sense core extracted, other blocks schematic |
| convert_tt | at least 1 | 1 |  | tt cload=1p rstrap=29799 vref=1.386 | met | transistors: sense core extracted, other blocks schematic |
| convert | at least 1 | 1 |  | tt cload=100p rstrap=29799 vref=1.386 | met | transistors: sense core extracted, other blocks schematic |
| convert_time | at most 100 | 88.303 | us | tt cload=100p rstrap=543510 vref=1.386 | met | transistors: sense core extracted, other blocks schematic |
| convert_time_stretch | at most 50 | 88.303 | us | tt cload=100p rstrap=543510 vref=1.386 | missed (stretch) | transistors: sense core extracted, other blocks schematic |
| supply_current | at most 40 | 24.437 | uA | tt | met | transistors: sense core extracted, other blocks schematic |
| trip1 | at least 1.1921, at most 2.4743 | 1.7587 | uA | tt | met | transistors: sense core extracted, other blocks schematic |
| trip2 | at least 2.6274, at most 4.513 | 3.5136 | uA | ss_cold | met | transistors: sense core extracted, other blocks schematic |
| trip3 | at least 4.7921, at most 7.807 | 6.0179 | uA | ss_cold | met | transistors: sense core extracted, other blocks schematic |
| trip4 | at least 8.2898, at most 12.6955 | 10.273 | uA | ss_cold | met | transistors: sense core extracted, other blocks schematic |
| trip5 | at least 13.4806, at most 19.4615 | 16.278 | uA | ss_cold | met | transistors: sense core extracted, other blocks schematic |
| trip6 | at least 20.6651, at most 29.9871 | 25.035 | uA | ss_cold | met | transistors: sense core extracted, other blocks schematic |
| trip7 | at least 31.8416, at most 45.1301 | 38.044 | uA | ss_cold | met | transistors: sense core extracted, other blocks schematic |
| trip1_sigma | at most 0.1282 | 0.044434 | uA | tt, sigma of 30 samples | met | transistors: sense core extracted, other blocks schematic |
| trip2_sigma | at most 0.1886 | 0.07617 | uA | tt, sigma of 30 samples | met | transistors: sense core extracted, other blocks schematic |
| trip3_sigma | at most 0.3015 | 0.11109 | uA | tt, sigma of 30 samples | met | transistors: sense core extracted, other blocks schematic |
| trip4_sigma | at most 0.4406 | 0.16816 | uA | tt, sigma of 30 samples | met | transistors: sense core extracted, other blocks schematic |
| trip5_sigma | at most 0.5981 | 0.24043 | uA | tt, sigma of 30 samples | met | transistors: sense core extracted, other blocks schematic |
| trip6_sigma | at most 0.9322 | 0.34144 | uA | tt, sigma of 30 samples | met | transistors: sense core extracted, other blocks schematic |
| trip7_sigma | at most 1.3288 | 0.49292 | uA | tt, sigma of 30 samples | met | transistors: sense core extracted, other blocks schematic |
| model_agree | at most 3 | 0.1069 | % | ff_hot | met | model against transistors (sense core extracted) |
| logic_bench | at most 0 | 0 |  | tt | met | behavioural: RTL and model in Icarus |
| logic_reset | at most 0 | 0 |  | tt | met | behavioural: RTL and model in Icarus |
| flow_setup_slack | at least 0 | 598.35 | ns | tt | met | routed: OpenROAD, slow and fast Liberty |
| flow_hold_slack | at least 0 | 0.11 | ns | tt | met | routed: OpenROAD, slow and fast Liberty |
| flow_violations | at most 0 | 0 |  | tt | met | routed: OpenROAD, slow and fast Liberty |
| loop_pm_range | at least 40 | 41.992 | deg | ff_hot cload=6p rstrap=1210000 sense_loop=0 | met | transistors: sense core extracted, other blocks schematic |
| startup_rails | at most 200 | 49.171 | mV | ff_hot cload=1p rstrap=1210000 | met | transistors: sense core extracted, other blocks schematic |
| powerdown_res | at most 14 | 1.1804 | mV | ff_hot cload=1p rstrap=1210000 | met | transistors: sense core extracted, other blocks schematic |
| reenable | at least 1 | 1 |  | tt cload=1p rstrap=30100 | met | transistors: sense core extracted, other blocks schematic |
| trip_dynamic | at least 1 | 1 |  | tt | met | transistors: sense core extracted, other blocks schematic |
| trip_dynamic_mismatch | at least 1 | 1 |  | tt sample 1 | met | transistors: sense core extracted, other blocks schematic |
| model_trip1 | at least 1.1921, at most 2.4743 | 1.7587 | uA | tt | met | model: parameters from transistor block runs (sense core extracted) |
| model_trip2 | at least 2.6274, at most 4.513 | 3.5136 | uA | ss_cold | met | model: parameters from transistor block runs (sense core extracted) |
| model_trip3 | at least 4.7921, at most 7.807 | 6.0183 | uA | ss_cold | met | model: parameters from transistor block runs (sense core extracted) |
| model_trip4 | at least 8.2898, at most 12.6955 | 10.274 | uA | ss_cold | met | model: parameters from transistor block runs (sense core extracted) |
| model_trip5 | at least 13.4806, at most 19.4615 | 16.279 | uA | ss_cold | met | model: parameters from transistor block runs (sense core extracted) |
| model_trip6 | at least 20.6651, at most 29.9871 | 25.035 | uA | ss_cold | met | model: parameters from transistor block runs (sense core extracted) |
| model_trip7 | at least 31.8416, at most 45.1301 | 38.043 | uA | ss_cold | met | model: parameters from transistor block runs (sense core extracted) |
| core_ratio_error | at most 1.5 | 0.021378 | % | ss_cold vref=1.414 | met | transistors: sense core extracted |

<!-- end of results -->

The datasheet, doc/datasheet.md, has the same rows with their runs, the timing, the supply
currents, the area and the curves; `make datasheet` writes both from the last sign-off run
(build/signoff) and the records of make crossings and make mismatch.

Run time and the last CI run: in the clean-clone run of 2026-12-25 15:07 to 15:51 UTC (commit
cdd507b, empty HOME, `bash .ci/run`, alone on the machine), `make test` passed (387 passed,
0 failed), signoff/mitre_strap.toml ended SIGNOFF PASS in 2529 s (spec 45 of 45 in 2255 s, goals
8 of 8, faults 3 of 3 in 274 s) and signoff/sense_core.toml SIGNOFF PASS in 13 s; the whole run
took 43.9 min on 8 cores, against the specification's aim of 30 min (listed as ci_time). The
results block above and doc/datasheet.md come from that run, on the circuits, layout and sequence
that reg_ota's resizing and WAIT = 66 set in 2e595b6; the commits since, up to cdd507b, changed no
circuit, only a comment in reg_ota. The regulation loop's margin, read by Tian's probe at
reg_ota's RES input, is 41.99 deg at the worst point of the load box (ff_hot, 1.21 MOhm, 6 pF)
with the RC damper from PG to RES (doc/failures.md, "reg_ota: an RC damper from PG to RES overshot until the slew path
handed over earlier"); the plan's aim of 50 deg is not met (loop_second_cut), and the stretch of
50 us from EN to DONE is printed as missed (88.3 us). The crossings record (make crossings) was
made on 2e595b6: every row met at all ten corners. The commits after cdd507b change only
documents and signoff/pending; a second clean-clone run, of e93b760, again passed 387 tests and
both configurations, and took 59.4 min (spec stage 3029 s, faults 408 s), with the same values to the last digit. One
unchanged deck takes 28 to 43 s from run to run on this machine (doc/failures.md).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | analog supply, sg13_hv devices |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| VSS | ground | 0 V | |
| EN | input | VDDL | high starts a conversion, low resets and powers the analog down |
| CLK | input | VDDL | 1 MHz |
| VREF | input | 1.386 to 1.414 V | reference, gate load only |
| IBIAS | input | 1 uA into the pin | bias current |
| RES | output | V(RES) = VREF | the strap, 30.1 kOhm to 1.21 MOhm, with 1 to 100 pF |
| CODE[2:0] | output | VDDL | strap code, valid while DONE is high |
| DONE | output | VDDL | high from the end of a conversion until EN falls |

| strap (kOhm, E96) | 1210 | 549 | 301 | 174 | 107 | 69.8 | 45.3 | 30.1 |
|---|---|---|---|---|---|---|---|---|
| CODE | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |

Keep EN low until VDD, VDDL and CLK are up. Every ls_up holds the analog off while VDDL is
missing, but with VDD missing CMPL is stuck and a conversion would return a wrong code.

## The drawn core

sense_core is drawn by layout/sense_core.py with the kit's PCells, placed by arithmetic. The nine
8/10 units sit in a 3 x 3 array with the replica at the centre, so the eight pass units and the
replica share a centroid in both axes, inside one ring of sixteen dummies (gate, source and drain
at VDD) in one n-well at VDD with a tie between every two rows. Every unit is drawn alike, with the
same orientation, contacts and metal; only the Via2 that takes its drain to the RES or the X row
differs. PG runs on one gate line a row, joined by a Metal4 spine. Below the array sit the tail,
the sense pair as two 4/2 fingers each in A B B A in its own well at TAIL, the cascode as four
fingers in its own well at X, the NMOS mirror in A B B A, the enable devices and GC's capacitor.

![sense_core layout](doc/sense_core_layout.png)

The layout is 84.6 x 98.4 um; lvs gives an area of 8324.6 um2 (sense_core.area_um2). It is clean
in the kit's KLayout DRC deck and matches its schematic in Magic and netgen, and every bench of
signoff/mitre_strap.toml simulates its extracted netlist (Magic, capacitance only). Magic's
extraction has no n-well junction, so the benches add the kit's n-well junction capacitance for the cascode's
well on X by hand (listed as sense_core_well). `make test` reads the GDS and checks the matching
itself: the replica's channel centre on the pass centroid within 5 nm, and every unit alike.


## Set-up

Two commands, on a machine of the project's kind (the tools and the kit come with it):

```
make convert    # one conversion at the typical corner on the default 107 kOhm strap
make test       # builds every netlist, the drawn core and the logic from source, then runs the project's tests
```

`make convert STRAP=549000` converts another strap. `make sim BENCH=thresh CORNER=ss_cold` runs one
bench at one corner, `make cell CELL=idac CORNER=ff_hot` runs one leaf cell's own bench at tt,
ss_cold or ff_hot, and `make signoff` runs the whole sign-off. The Makefile holds the defaults of
PDK_ROOT (/opt/pdk) and FLOW_HOME (/opt/orfs/flow); set either on the command line where your kit
or flow lies elsewhere, and run `signoff` through make (or export both) so that its command benches
find them.

Two longer runs stay outside CI, and each writes a record that you commit with the design.
`make crossings` runs the short benches at the ten corners of crossings/crossings.toml that cross the
specification's ranges beyond the sign-off's three, whole conversions at the two crossings where the
start-up is slowest with CLK at 1 MHz and 5 % fast, and the loop's load sweep where the passives
cross the transistors, and writes doc/crossings.md.
`make mismatch` runs `SAMPLES` (200 unless given) fixed-seed mismatch samples of thresh, reg and tdyn
at tt, ss_cold and ff_hot, and writes the trip sigmas, margins, RES window and tdyn yield to doc/mismatch.md.

## Sign-off

The project needs `signoff`, its sign-off tool, which CI runs on each configuration in signoff/
after `make test` (`bash .ci/run`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure is on the list of open items, signoff/pending, which CI prints; the list
also names every part of the specification not built yet.

## Files

| path | contents |
|---|---|
| cells/ | leaf cells, xschem schematics kept as text; `make netlists` writes build/netlist/ |
| netlist/strap_analog.spice | the analog blocks wired together |
| rtl/strap_ctrl.sv | the sequencer; benches run it in ngspice through d_cosim and Icarus |
| benches/ | sign-off benches (plain ngspice decks), the shared bench fixture, the wait's DAC code (wait_code.spice) and the re-enable bench (reen.sp: EN low 1.2 us after DONE for 10 us, then a second conversion) |
| benches/cells/ | each leaf cell's own short bench, at the corner that `make cell` writes |
| benches/model/ | the model bench's block runs (reg, startup, sense, idac, icmp) and its transistor trips (thresh's method, a run of its own) |
| model/ | the real-number SystemVerilog model of the conversion (strap_model.sv) and the Icarus bench of its seven trips (trips_tb.sv) |
| tools/model.tcl, tools/lib/blocks.tcl | the command bench `model` (`make sim BENCH=model`): block runs at the corner, the model's parameter file, model and transistor trips, agree_pct |
| benches/logic/ | the logic bench around strap_ctrl and the model (every strap at nominal and +-1 % at both VREF ends, the DAC sequence and the edge of each sample and of DONE, CMPL high on one edge only, EN falling mid-conversion, CLK stopped, CLK after EN, DONE and CODE held) and the reset test, which counts every unknown output after EN falls; both run in Icarus |
| tools/logic.tcl | the command bench `logic`: the model's block runs at the corner, then both benches, printing failures and x_outputs |
| signoff/ | the configuration, the locked limits (a copy, never edited) and the open items |
| tests/ | the project's tests: netlists, the logic bench on an ideal comparator, known-answer tests of the benches' measurements, the drawn core's matching, planted faults |
| layout/ | the drawn sense core (`make layout` writes build/gds/sense_core.gds) and the generator of its picture (`make layout-png`) |
| crossings/ | the configuration of the crossing corners, run by `make crossings` and never by CI |
| tools/convert.tcl | `make convert` |
| tools/crossings.tcl, tools/mismatch.tcl | `make crossings` and `make mismatch`, which write doc/crossings.md and doc/mismatch.md, with their shared procedures in tools/lib/ |
| flow/, tools/flow.tcl | `make flow`: strap_ctrl through the stock OpenROAD flow (its config.mk, SDC and hooks) into build/flow, printing slack and violations from the flow's reports |
| tools/datasheet.py, tools/datasheet_plots.py | `make datasheet`: doc/datasheet.md and its curves from the last sign-off run and the records |
| doc/ | the design review table, the design failures met, the integration notes (integration.md), and the crossings and mismatch records |

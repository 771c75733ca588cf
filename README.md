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
             |  \                  ^  Cc + Rz  |        |  RES (pin)            | ISR = I(RES) / 8
             |   VBP               |___________|________|                       v
             |                                                     [sense_div 2:1] -- ISNS = I(RES) / 16
             +-- IDREF 1 uA --> [idac 8 bit, LSB 15.625 nA] -- IDAC             |
                                  ^ 8 x ls_up (Y, YB)        |                  |
                                  |                   [icmp: IDAC against ISNS] -- CMPO
 EN, CLK --> [strap_ctrl, SystemVerilog, VDDL] <-- CMPL <-- [ls_dn] <-----------+
               |-- dac[7:0] --> ls_up x8   |-- ena --> ls_up --> ENH (every analog enable)
               |-- CODE[2:0], DONE
```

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

## Results

<!-- results: written by make datasheet (tools/datasheet.py) from the last sign-off run; do not edit -->
(not written yet)
<!-- end of results -->

The datasheet, doc/datasheet.md, has the same rows with their runs, the timing, the supply
currents, the area and the curves; `make datasheet` writes both from the last sign-off run
(build/signoff) and the records of make crossings and make mismatch.

Run time (DR5): one conversion at tt, `make convert` (107 kOhm, 100 pF), took 34.8 s of CPU on this
machine (8 cores, AMD EPYC) in the previous landing, and 17.1 s on the schematic after the soft
start moved to rppd at the default chgtol; the drawn core now needs chgtol = 1e-16 (listed as
chgtol_extracted), and a conversion at that tolerance took about 32 s of wall time with two runs
sharing the machine (conv at ff_hot, 29.8 kOhm). In the clean-clone run of this design on 2026-12-23 (with an empty HOME), `bash .ci/run` took
28.1 min of wall time with both configurations: 1618 s for signoff/mitre_strap.toml (SIGNOFF OPEN,
every failure listed) and 9 s for signoff/sense_core.toml (SIGNOFF PASS). The previous landing's
record, for comparison: The whole
`bash .ci/run` took 1775 s (29.6 min) of wall time in a clean clone with an empty HOME, of which
`signoff run` took 1762 s; its conv rows ask for 192 conversions (96 at tt, 48 at each other corner).

## Set-up

Two commands, on a machine of the project's kind (the tools and the kit come with it):

```
make convert    # one conversion at the typical corner on the default 107 kOhm strap
make test       # builds every netlist, the drawn core and the logic from source, then runs the project's tests
```

`make convert STRAP=549000` converts another strap. `make sim BENCH=thresh CORNER=ss_cold` runs one
bench at one corner, `make cell CELL=idac` runs one leaf cell's own bench, and `make signoff` runs
the whole sign-off.

Two longer runs stay outside CI, and each writes a record that you commit with the design.
`make crossings` runs the short benches at the ten corners of crossings/crossings.toml that cross the
specification's ranges beyond the sign-off's three, and writes doc/crossings.md.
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
| benches/ | sign-off benches (plain ngspice decks) and the shared bench fixture |
| benches/cells/ | each leaf cell's own short bench |
| benches/model/ | the model bench's block runs (reg, startup, sense, idac, icmp) and its transistor trips (thresh's method, a run of its own) |
| model/ | the real-number SystemVerilog model of the conversion (strap_model.sv) and the Icarus bench of its seven trips (trips_tb.sv) |
| tools/model.tcl, tools/lib/blocks.tcl | the command bench `model` (`make sim BENCH=model`): block runs at the corner, the model's parameter file, model and transistor trips, agree_pct |
| benches/logic/ | the logic bench around strap_ctrl and the model (every strap at nominal and +-1 % at both VREF ends, EN falling mid-conversion, CLK stopped, CLK after EN, DONE and CODE held) and the reset test, which counts every unknown output after EN falls; both run in Icarus |
| tools/logic.tcl | the command bench `logic`: the model's block runs at the corner, then both benches, printing failures and x_outputs |
| signoff/ | the configuration, the locked limits (a copy, never edited) and the open items |
| tests/ | the project's tests: netlists, the logic bench on an ideal comparator, known-answer tests of the benches' measurements, the drawn core's matching, planted faults |
| layout/ | the drawn sense core (`make layout` writes build/gds/sense_core.gds) and the generator of its picture (`make layout-png`) |
| crossings/ | the configuration of the crossing corners, run by `make crossings` and never by CI |
| tools/convert.tcl | `make convert` |
| tools/crossings.tcl, tools/mismatch.tcl | `make crossings` and `make mismatch`, which write doc/crossings.md and doc/mismatch.md, with their shared procedures in tools/lib/ |
| flow/, tools/flow.tcl | `make flow`: strap_ctrl through the stock OpenROAD flow (its config.mk, SDC and hooks) into build/flow, printing slack and violations from the flow's reports |
| tools/datasheet.py, tools/datasheet_plots.py | `make datasheet`: doc/datasheet.md and its curves from the last sign-off run and the records |
| doc/ | the design review table, the design failures met, and the crossings and mismatch records |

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

## Results

RESULTS_TABLE

## Set-up

Two commands, on a machine of the project's kind (the tools and the kit come with it):

```
make convert    # one conversion at the typical corner on the default 107 kOhm strap
make test       # builds every netlist and the logic from source, then runs the project's tests
```

`make convert STRAP=549000` converts another strap. `make sim BENCH=thresh CORNER=ss_cold` runs one
bench at one corner, `make cell CELL=idac` runs one leaf cell's own bench, and `make signoff` runs
the whole sign-off.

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
| signoff/ | the configuration, the locked limits (a copy, never edited) and the open items |
| tests/ | the project's tests: netlists, the sequencer bench, known-answer tests of the benches' measurements, planted faults |
| tools/convert.tcl | `make convert` |
| doc/ | the design review table and the design failures met |

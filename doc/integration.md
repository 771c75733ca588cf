# Integrating mitre-strap

This note gives what you need to place the reader in a chip: what it asks of the bias current,
the clock, the reference and the strap pin, what it draws, and what it does with a strap that is
missing or shorted. Every figure names the run that made it. Unless a line says otherwise, the
runs simulate the sense core extracted from its drawn layout (Magic, capacitance only) and every
other block as schematic with junction areas and the kit's wire loads, through
`signoff sim signoff/mitre_strap.toml BENCH --corner CORNER` on commit 2e595b6, whose circuits
and sequence the README's CI run keeps.

## Bias current

IBIAS sets every DAC threshold, so each trip moves with it, while the strap currents do not.
thresh with the bench's IBIAS source at 0.95 and 1.05 uA (`--at ibias=0.95u,1.05u`) gave:

| corner, IBIAS | trip1 | trip2 | trip3 | trip4 | trip5 | trip6 | trip7 (uA) |
|---|---|---|---|---|---|---|---|
| tt, 0.95 uA | 1.6711 | 3.3405 | 5.7224 | 9.7676 | 15.476 | 23.800 | 36.164 |
| tt, 1.05 uA | 1.8462 | 3.6906 | 6.3228 | 10.794 | 17.103 | 26.303 | 39.969 |
| ss_cold, 0.95 uA | 1.6710 | 3.3383 | 5.7176 | 9.7601 | 15.466 | 23.785 | 36.144 |
| ss_cold, 1.05 uA | 1.8466 | 3.6886 | 6.3181 | 10.786 | 17.091 | 26.286 | 39.944 |
| ff_hot, 0.95 uA | 1.6745 | 3.3414 | 5.7219 | 9.7687 | 15.482 | 23.811 | 36.181 |
| ff_hot, 1.05 uA | 1.8496 | 3.6903 | 6.3215 | 10.794 | 17.110 | 26.317 | 39.990 |

Against the strap bounds and the trip sigmas of the sign-off's 30 mismatch samples at tt (the
README's CI run, commit cdd507b), the least margin at IBIAS 5 % off is 8.26 sigma (threshold 5,
ss_cold, 0.95 uA), and every threshold keeps at least that. An IBIAS error of 5 % either way therefore still leaves the 5 sigma the
specification asks for; a larger error was not run.

The IBIAS pin sits at 0.91 V at tt, 0.99 V at ss_cold and 0.83 V at ff_hot (reg, the IBIAS pin voltage at 107 kOhm, at tt, ss_cold and
ff_hot). Your source must hold its current down to that voltage. The bench's source is a
self-cascoded PMOS mirror from a supply at VDD.

## Clock

The sequence counts clocks: the first decision is taken WAIT = 66 clocks after ENA rises, and each
further threshold STEP = 3 clocks later. The start-up sets WAIT with CLK 5 % fast (1.05 MHz), so
the clock may run up to 5 % fast. With CLK at 1.05 MHz every code was right at the two crossings
where the start-up is slowest, ss_hot_3v0 and ff_hot_wcs: every strap bound at 100 pF with VREF at
either end, at 1 MHz and 1.05 MHz (make crossings on 2e595b6, 128 runs), and the straps at the
bounds of thresholds 7 and 6 at 1 pF with VREF at either end (signoff sim crossings/crossings.toml
conv on 2e595b6, 16 runs), though RES at 30.1 kOhm is ready only 80.6 to 85.5 us after ENA there
(ready_budget in signoff/pending). A slower clock only lengthens the conversion: at 1 MHz EN to
DONE is 70.3 us (code 7) to 88.3 us (codes 1 and 0) by the sequence (WAIT + 5 + 3 (7 - max(c, 1))
clocks after EN; conv at tt, ss_cold and ff_hot over every strap bound, and the README's
convert_time row), and it scales with the period.

## Reference

VREF drives gates only while the reader is off or regulating. At enable the soft start charges
its 6 pF through 267 kOhm from VREF, so the pin briefly draws VREF / 267 kOhm, about 5 uA, which
decays with a time constant of about 1.6 us at tt. With the bench's 1 kOhm source this dipped VREF
by 4.7 to 5.6 mV at ss_cold, tt and ff_hot (startup, in a run of the same soft start on an
earlier amplifier; not rerun on this one). The dip is gone long before the first decision, so a
source of up to a few kOhm is safe; a source with more resistance moves the start-up and must be
simulated.

## Strap pin

| case | code | DONE after EN | pin current | run |
|---|---|---|---|---|
| open (1 GOhm) | 0, right | 88.3 us | 1.5 to 2.1 nA | conv, tt, ss_cold, ff_hot, 1 and 100 pF, VREF at either end (signoff sim, 24 runs with the short) |
| shorted (1 Ohm) | 7 | 70.3 us | 453 uA (ss_cold) to 554 uA (ff_hot), 514 uA at tt | the same runs |

Leakage onto RES adds to the strap current, and the first threshold is where it matters most.
With the lowest trip1 of the sign-off (1.7587 uA at tt, the README's CI run), 5 sigma of it
(0.22 uA) and the highest current of a 1.21 MOhm strap (1.1921 uA), RES tolerates up to 0.34 uA
of leakage to ground before the 1.21 MOhm straps lose their 5 sigma, and 0.26 uA with IBIAS 5 %
low (trip1 1.6710 uA at ss_cold, thresh above).

## Supplies

VDD is 3.0 to 3.6 V, quiet: the rows hold for a DC VDD, and ripple on VDD above the regulation
loop's bandwidth reaches RES almost unattenuated and moves it out of its 14 mV window. VDDL is
1.08 to 1.32 V. The reader draws these currents:

| corner | VDD converting, 30.1 kOhm, less the strap current | VDD after DONE | VDDL after DONE |
|---|---|---|---|
| tt | 24.4 uA | 48 nA | 0.3 nA |
| ss_cold | 23.9 uA | 53 nA | 0.06 nA |
| ff_hot | 25.0 uA | 49 nA | 18 nA |

These come from idd at each corner (signoff sim on 2e595b6): the converting current is the average from EN to DONE, so it
includes the start-up's slew path, and the currents after DONE are averaged 30 to 50 us after
it, with EN still high.

With EN low the analog is off exactly as after DONE (ENA low, every enable low), so VDD and VDDL
draw what the 'after DONE' column gives; the logic's own leakage at VDDL is not in these runs,
which simulate strap_ctrl in Icarus.

## Enable

EN may fall at any time and must stay low for at least 10 us before it rises again. The row
reenable runs EN low 1.2 us after DONE for 10 us and a second conversion, with both codes right at
30.1 kOhm and 1.21 MOhm, 1 and 100 pF, at tt, ss_cold and ff_hot (bench reen). When ENA falls,
ENHB pulls RES and the amplifier's tail to VSS: RES stays within 1.2 mV of VREF and falls below
50 mV within 1.8 us (startup by signoff sim on 2e595b6 at tt, ss_cold and ff_hot, rows
powerdown_res and the printed pd_low_us).

## Absolute maximum ratings

Not given yet. Every analog device is an sg13_hv transistor, rated by the kit for a 3.3 V supply;
the limits the kit sets for it are in its process specification, which no tool installed here
reads, and they are listed in signoff/pending (integration).

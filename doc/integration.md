# Integrating mitre-strap

This note gives what you need to place the reader in a chip: what it asks of the bias current,
the clock, the reference and the strap pin, what it draws, and what it does with a strap that is
missing or shorted. Every figure names the run that made it. Unless a line says otherwise, the
runs simulate the sense core extracted from its drawn layout (Magic, capacitance only) and every
other block as schematic with junction areas and the kit's wire loads, through
`signoff sim signoff/mitre_strap.toml BENCH --corner CORNER` on commit {commit}.

## Bias current

IBIAS sets every DAC threshold, so each trip moves with it, while the strap currents do not.
thresh with the bench's IBIAS source at 0.95 and 1.05 uA (`--at ibias=0.95u,1.05u`) gave:

{ibias_table}

{ibias_sigma}

The IBIAS pin sits at {ibias_v} (reg, the IBIAS pin voltage at 107 kOhm, at tt, ss_cold and
ff_hot). Your source must hold its current down to that voltage. The bench's source is a
self-cascoded PMOS mirror from a supply at VDD.

## Clock

The sequence counts clocks: the first decision is taken WAIT = 56 clocks after ENA rises, and each
further threshold STEP = 3 clocks later. The start-up sets WAIT with CLK 5 % fast (1.05 MHz), so
the clock may run up to 5 % fast. {clk_runs} A slower clock only lengthens the conversion: at
1 MHz EN to DONE is 60.3 to 78.3 us (conv at tt, ss_cold and ff_hot), and it scales with the
period.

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
{strap_rows}

Leakage onto RES adds to the strap current, and the first threshold is where it matters most.
{leak}

## Supply currents

{idd_table}

With EN low the analog is off exactly as after DONE (ENA low, every enable low), so VDD and VDDL
draw what the 'after DONE' column gives; the logic's own leakage at VDDL is not in these runs,
which simulate strap_ctrl in Icarus.

## Enable

EN may fall at any time and must stay low for at least 10 us before it rises again. The row
reenable runs EN low 1.2 us after DONE for 10 us and a second conversion, with both codes right at
30.1 kOhm and 1.21 MOhm, 1 and 100 pF, at tt, ss_cold and ff_hot (bench reen). When ENA falls,
ENHB pulls RES and the amplifier's tail to VSS: RES stays within {pd_mv} of VREF and falls below
50 mV within {pd_low} (startup, rows powerdown_res and the printed pd_low_us).

## Absolute maximum ratings

Not given yet. Every analog device is an sg13_hv transistor, rated by the kit for a 3.3 V supply;
the limits the kit sets for it are in its process specification, which no tool installed here
reads, and they are listed in signoff/pending (integration).

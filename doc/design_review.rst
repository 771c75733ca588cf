Design review
=============

The plan was reviewed once before design work, by reading and arithmetic only. Each finding below
names the failing case, its severity, the fix now in the design and the run that covers it. A
second review of the plan added cases R2-1 and R2-2, a review of the plan for the drawn core added
DL1 to DL5, a review of the first landing added R3-1 to R3-4, a review of the second and third landings
added R4-1 to R4-4, D1 and D2, and a review of the revised plan added DP1 to DP5 (DP3 belongs to
the two-pin mode, and DP5 needed no fix); S1 is a start-up fault found later. "Result at tt" is the figure of the run named,
as printed by ``signoff sim signoff/mitre_strap.toml BENCH --corner tt`` and by the ``signoff run``
of ``bash .ci/run``, which give the same figures; since the sense core was drawn, those benches run
its extracted netlist with every other block schematic, and a result made before that says it was
on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 26 28

   * - id
     - failing case
     - sev.
     - fix
     - covered by, result at tt
   * - DR1
     - Start-up slew: a weak-inversion input pair with the Miller capacitor sized for 100 pF
       slews at about 18 mV/us, so RES is far below VREF at the first compare.
     - high
     - reg_ota pair long-L in strong inversion, tail 3 uA, Cc 25 pF, and since DP2 a slew path
       that bypasses the pair; WAIT taken from the start-up bench's latest ready time at ss cold
       with CLK 5 % fast: 66 clocks (62.04 us at 30.1 kOhm, 1 pF), the first decision being
       threshold 7's since the search runs down (DP1).
     - startup rows (peak_mv, settle_us) and the printed ready_us; convert rows at 107 kOhm and
       1.21 MOhm. Result: see the README's table.
   * - DR2
     - First compare: with dac = 0 during the wait, the comparator's NMOS diode is unbiased and
       the 1.21 MOhm straps read 1.
     - high
     - the DAC holds a threshold code from ena and through the wait (threshold 7's since DP1),
       and each decision uses CMPL sampled a full STEP (3 clocks) after the DAC moved.
     - convert rows at 1197.9, 1210 and 1222.1 kOhm; the logic bench (benches/logic) checks
       dac during the wait. Result at tt: every one of them reads 0.
   * - DR3
     - Polarity: a non-inverting shifter into a PMOS switch, or an inverting comparator path,
       reads every strap wrong.
     - high
     - ls_up gives Y and YB, the DAC switch gate is YB (low is on); icmp gives CMPO high when
       ISNS > IDAC, ls_dn follows it, so CMPL = 1 means ISNS > IDAC.
     - thresh (each trip inside its strap bounds) and the convert rows. Result at tt: trips
       1.759 to 38.06 uA, each inside its bounds; 96 of 96 conversions right.
   * - DR4
     - Sigma budget set at threshold 7 while threshold 1 binds (3x the gm/I at 109 nA).
     - medium
     - mirrors of the low-current path sized for matching at t1: sense_div 12/12 units,
       icmp 4/20 mirrors, DAC units and IDREF 80 um2 and more.
     - trip1_sigma .. trip7_sigma rows and the margin goals.
   * - DR5
     - CI time: 192 conversions of unknown length.
     - medium
     - conv stops at DONE and saves eight nodes; faults aim at DC and AC rows.
     - the conv run time and the CI wall time in the README.
   * - DR6
     - EN seen only through a synchroniser: EN falling with CLK stopped leaves the analog on.
     - medium
     - EN low clears every flop of strap_ctrl at once, synchronisers included; its rise is
       released through two flops.
     - logic bench (benches/logic): EN falls with CLK stopped; CLK starts after EN; the reset
       test (logic_reset row).
   * - DR7
     - VDDL absent with VDD up: ls_up latches come up at random, the analog may start.
     - medium
     - every ls_up has a VDDL detector that latches at VDD power-up and forces Y low, YB high
       until VDDL is present.
     - ls_up's own bench (benches/cells/ls_up.sp) at tt, ss cold and ff hot: Y low, YB at VDD,
       VDD current 2 pA at tt.
   * - DR8
     - After DONE with EN high, CMP floats and ls_dn can draw crowbar current from VDDL.
     - medium
     - icmp clamps CMP and its inverter output to VSS while ENH is low.
     - idd prints the VDD and VDDL currents 30 to 50 us after DONE. Result at tt: 0.043 uA
       from VDD, 0.0003 uA from VDDL.
   * - DR9
     - The soft-start resistor loads VREF while the block is off.
     - medium
     - switches at the capacitor's end open the soft-start path while ENH is low and short its
       capacitor, so the resistor carries no current from VREF (R3-3 moved them from the VREF
       end).
     - reg prints the VREF pin current while disabled (vref_off_na). Result at tt: 0.003 nA.
   * - DR10
     - Area and kit: Rz near 30 kOhm and a MOhm soft-start resistor are too large in rsil; Cc
       from the phase-margin rule spans 11 to 84 pF.
     - medium
     - Cc 25 pF or less, Rz in rsil, the soft-start resistor in rhigh.
     - stab rows; the datasheet's area gives the drawn sense core only (listed in signoff/pending
       as area_table: the other blocks are not drawn).
   * - R2-1
     - The 5 sigma margin is measured at DC, but the decision reads CMPL 2 us after each DAC
       step: a part 4 sigma off near a bound drives CMP with 11 nA, and CMP's capacitance may
       not swing in time.
     - high
     - The case held: 11 nA took 5.7 us. CMP is now clamped to the threshold of a replica
       inverter, the input mirrors are 4/20, and CMPL is read as sampled three clocks after the
       DAC moved (STEP = 5 then; DP1 now gives each decision a full STEP of 3 clocks). 11 nA
       decided in 3.7 us.
     - rows trip_dynamic and trip_dynamic_mismatch (bench tdyn: each threshold stepped from
       the next threshold's code down, pin current at the strap bounds either side, CMPL read
       2.857 us after the step, STEP clocks at 1.05 MHz, nominal and 30 mismatch samples);
       icmp's own bench prints the decision time at 11 nA. Result at ff_hot: every decision
       right, slowest 1.68 us.
   * - R2-2
     - Rows the specification holds on the extracted core (RES error, sense error, phase margin)
       are judged on the schematic, in a configuration of kind models.
     - high
     - sense_core is drawn (layout/sense_core.py) and has its own configuration of kind analog,
       signoff/sense_core.toml, with DRC, LVS, extraction and the core bench; in
       signoff/mitre_strap.toml it has its layout key, so reg, sense, stab, startup, conv,
       thresh, tdyn and idd simulate its extracted netlist.
     - signoff run of both configurations in bash .ci/run; the README's table names the view of
       each figure.
   * - DL1
     - A planted fault in sense_core.sch no longer reaches a simulation once the core is drawn.
     - high
     - the circuit fault is divider_units (sense_div, which stays schematic, with two output
       units), caught by sense_error; the layout fault replica_drawn_long (the replica drawn
       9 um long, a patch of the layout script) is caught by lvs.
     - the faults check of both configurations. On a scratch copy at tt, divider_units gives
       err_pct 100.2 %; lvs reports the replica as W=8 L=9 against W=8 L=10.
   * - DL2
     - An index slip puts the replica at array cell (0, 0), and no DRC, LVS or extraction sees a
       centroid.
     - medium
     - tests/layout/matching.py reads the GDS: the replica's channel centre on the pass centroid
       within 5 nm in x and y, every unit alike in orientation, channel size and contacts.
     - make test: the drawn core passes; the replica swapped with the corner dummy, a lost pass
       unit and a missing GDS fail.
   * - DL3
     - The enable kick passes every row, and the extraction has no n-well junction, so the
       cascode's well at X (about 25 fF) is missing from the sense loop.
     - high
     - mended in the disabled state (R3-1); the startup bench prints rail_mv; every bench that
       reads the sense loop adds the kit's n-well diode (ddnwpsub) for the drawn 7.06 x 8.58 um
       well on X, listed as the 'tool:' row sense_core_well.
     - row startup_rails at every corner; stab and startup with the well diode.
   * - DL4
     - The model's regulator error and start-up delay have no block run.
     - medium
     - the model bench runs reg (every strap) and startup (30.1 kOhm and 1.21 MOhm, 100 pF) at its
       corner; the model takes V(RES) - VREF from reg and the rise of RES after ENA (10, 50, 90,
       99 % and ready) from startup; the logic bench runs the same block runs at tt.
     - model_agree at tt, ss_cold and ff_hot; logic_bench and logic_reset at tt.
   * - DL5
     - CI time: 29.6 min with the models configuration alone, and conv needs chgtol = 1e-18.
     - medium
     - the soft start of reg_ota no longer needs chgtol = 1e-18 (R3-3).
     - the conv CPU time and the CI wall time in the README.
   * - R3-1
     - Enable kick: at 30.1 kOhm and 1 pF the release of GC from VDD drags X to -0.97 V and ISR
       to -0.34 V at tt for 10 to 18 us; the cascode's well at X would inject into the substrate.
     - high
     - GC is held at VSS while ENH is low (an NMOS and a local inverter), so its release lifts X.
       The new row then showed RES at -0.46 V at 1.21 MOhm and 1 pF: PG must fall through the
       25 pF Miller capacitor before the pass device conducts. A follower from PG to RES (8/20,
       gate at VBN) now carries that current and is off once RES is regulated.
     - row startup_rails (rail_mv, the furthest that X, ISR, GC, PG or RES goes beyond a rail
       during start-up and power-down, at most 200 mV) at every corner, both strap extremes and
       both loads. Result at tt, extracted core: 16.9 mV.
   * - R3-2
     - Phase margin inside the load range: 47.0 deg at ss cold with 3 pF and 174 kOhm, against
       at least 58.7 deg at the corners of the box.
     - medium
     - none needed: the dip is where the nulling zero cancels the dominant pole and the
       crossover moves onto the poles near 1 MHz, and it stays above 40 deg. stab explains why
       driving VR reads the loop.
     - row loop_pm_range (stab at every corner, 1, 3, 10, 30 and 100 pF, all eight straps).
       Schematic: 52.3 deg at tt, 47.0 deg at ss cold, 58.6 deg at ff hot; a finer sweep at
       ss cold found 46.4 deg at 4 pF, 174 kOhm, between the row's points. Tian's probe at the
       pair's gate read 1.1 deg higher at the low points on the first cut. On the present
       amplifier (slew path, tail leg, Rz in segments) the same probe at reg_ota's RES input
       reads 17.5 deg where driving VR read 42.2 deg (R4-1); stab now reads the loop by the
       probe, and the "none needed" above no longer stands; with the RC damper on PG (R4-1)
       the load box holds 42.0 deg at its worst point (ff_hot, 1.21 MOhm, 6 pF, signoff sim stab).
   * - R3-3
     - CI time: chgtol = 1e-18, needed only by the rhigh soft-start resistor at the enable edge,
       doubles the time points of the 192 conversions.
     - medium
     - the cause was the series switch at the VREF end, which pulled VREF 50 mV within a
       nanosecond at the enable edge, not the rhigh resistor. RSS now stays on VREF and the
       switches sit at the CSS end; RSS is rppd (668 kOhm then, 267 kOhm since DP2). chgtol went
       back to its default; the drawn core later needed it tighter at the enable edge (R4-4
       gives where it stands), and WAIT is now 66 clocks (DP2, R4-1, S1).
     - the conv CPU time and the CI wall time in the README.
   * - R3-4
     - doc/failures.md claimed that the kit draws one mismatch for all copies scaled by
       1/sqrt(m).
     - low
     - corrected: delvto and factuo scale by 1/sqrt(m W L), exact for m copies; dW and dL are
       drawn once and unscaled, pessimistic by sqrt(m).
     - a Monte Carlo of the DAC's unit (400 fixed seeds, one term at a time), in the entry.
   * - DP1
     - A step's decision was sampled STEP - 2 clocks after the DAC moved, behind the two
       synchroniser flops: STEP 3 at 1.05 MHz leaves 0.95 us, and 549 kOhm -1 % at VREF 1.414 V
       (164 nA sensed) needs about 1.5 us at threshold 2.
     - high
     - strap_ctrl samples CMPL into its first synchroniser flop on the edge that moves the DAC
       on, tags that edge with its threshold, and stops two edges later with that threshold's
       code, so every decision has a full STEP. The search also runs down from threshold 7, so
       the 1.21 MOhm straps, whose decision is the most delicate, are decided last. EN to DONE
       is at most WAIT + 23 clocks (codes 0 and 1) and at least WAIT + 5 (code 7).
     - tdyn (rows trip_dynamic and trip_dynamic_mismatch): the DAC steps down from the next
       threshold's code, the pin current sits at the strap bounds either side, and CMPL is read
       STEP clocks of a 1.05 MHz CLK (2.857 us) after the step. The logic bench checks the DAC
       sequence, the sampling edge and DONE's edge for every strap, and a sequencer that samples
       one clock after the DAC moves must fail in make test.
   * - R4-4
     - conv at ff_hot stalled at the enable edge at the default chgtol; it ran with the 17
       extracted capacitors of ENH and ENB removed (ENB to GC 1.82 fF the largest).
     - low
     - ENB's Metal3 track moved two pitches from GC's (ENB to GC 0.54 fF). The stall stayed:
       removing every ENB capacitor does not cure it, removing ENH's 5.1 fF to VSS alone does,
       and X moves 4 mV at that edge, so Newton's method fails at a 0.3 ns rail-to-rail edge and
       no coupling is to blame. Rz in segments later stalled startup at tt at chgtol 1e-16 in the
       same way. The decks that start or stop the analog were meant to tighten chgtol through
       those edges alone, but an option set before a resume never reaches the running analysis
       (doc/failures.md, "chgtol: the local setting never took effect"), so they ran tight
       throughout. They now set one value for the whole run: conv, reen and idd 1e-15 (every
       conversion at tt, ss_cold and ff_hot right, at half the CPU time of 1e-17), startup and
       the model's start-up 1e-18 (ff_hot stalls at 1e-15 and 1e-17).
     - conv (192 runs), reen (12) and startup (12) at tt, ss_cold and ff_hot by signoff sim on
       this design, and the clean-clone CI run; listed as chgtol_extracted while a deck needs a
       tolerance below the default.
   * - D1
     - The datasheet gave no IBIAS accuracy or compliance, CLK tolerance, VREF load at enable,
       open or shorted strap, RES leakage, currents over corners or with EN low, or absolute
       maximum ratings.
     - medium
     - doc/integration.md gives each figure with the run that made it; IBIAS is a bench
       parameter (ibias) of the fixture, reg prints the IBIAS pin's voltage and conv the peak
       pin current.
     - the runs named in doc/integration.md; the items not run are listed there and in
       signoff/pending (integration).
   * - D2
     - ready_us was 93.09 us at ss_hot_3v0 and 85.91 us at ff_hot_wcs, and conv never ran at
       those crossings.
     - medium
     - make crossings runs conv at both crossings with every strap at its bounds, VREF at either
       end, 100 pF, and CLK at 1 MHz and 1.05 MHz; a row that names its corners runs there
       alone.
     - conv at ss_hot_3v0 and ff_hot_wcs with CLK 5 % fast, VREF 1.386 V, 100 pF and the straps
       at the bounds of thresholds 7, 6, 1 and 0 (signoff sim crossings/crossings.toml conv):
       16 of 16 codes right, though RES at 30.1 kOhm is not yet within 3 mV at the first
       decision there. make crossings, rerun on the design of 2662e22, ran conv at both crossings
       over every strap bound, VREF at either end, at 1 MHz and 1.05 MHz: all right (doc/crossings.md).
   * - R4-1, DP4
     - With Rz (200 kOhm rsil) drawn as ten series segments the loop had 36.0 deg at ss_cold,
       174 kOhm, 3 pF: gm1 Rz = 1.39 to 1.56 puts the crossing on the PG pole and Rz's own RC.
       DP4: gm1 Rz is highest hot with high-resistance rsil.
     - high
     - Mended in part. The Tian check of the worst point found that stab's method (drive VR,
       take T = H / (1 - H)) misread the loop near its crossover: 42.2 deg at ss_cold, 3 pF,
       174 kOhm, where Tian's probe at reg_ota's RES input gives 17.5 deg, and a 100 nA step
       into RES there rang at 1.16 MHz; stab now reads the loop by Tian's probe
       (benches/strap_probe.spice brings the amplifier's RES input out). The ringing is the pass
       stage inside Rz (above the Rz Cc zero, Rz isolates PG from Cc), not gm1 Rz: a 1.5 uA tail
       with gm1 Rz 0.53 still gave 36.2 deg, and shorter Rz loses the zero that holds 1.21 MOhm
       with 100 pF (doc/failures.md). The fix is an RC damper from PG to RES (Cf 4.5 pF, cap_cmim
       55 x 55 um, in series with Rf, 76 kOhm of rppd since S1), with the slew path's hand-over moved from
       0.23 to 0.46 V of VR - RES (RD 1000 um then, 900 um since S1; MDO 2.5/20) so that the damper's load on PG does
       not let RES overshoot at 1.21 MOhm and 100 pF; the step into RES now peaks once and decays
       without ringing. Not met: the plan's 50 deg and gm1 Rz below 0.8 (Rz is 10 x 1600 um since S1,
       gm1 Rz 1.50 to 1.58), listed as loop_second_cut; the start-up's ready time is
       62.04 us, so WAIT is 66 clocks and EN to DONE at most 88.3 us (DP2).
     - stab by Tian's probe at tt, ss_cold and ff_hot in the clean-clone CI run of 2662e22
       (schematic with the sense core extracted): loop_pm_range 42.9 to 88.9 deg over all 192
       points, worst at ff_hot, 1.21 MOhm, 6 pF; loop_pm 44.5 deg at ff_hot, 1.21 MOhm, 100 pF;
       startup_peak 7.5 mV. make crossings on the same design: loop_pm_range 42.2 to 44.3 deg at
       ff_hot_wcs, ss_cold_bcs, ss_hot_3v0 and tt_hot, loop_pm 43.6 deg or more at all ten
       corners, startup_peak at most 12.6 mV (ss_cold_bcs). The step into RES was a hand-run
       transient of the same deck, recorded in doc/failures.md.
   * - R4-2
     - ENA falling lifted RES to 1.894 V at ss_cold (1 pF, 1.21 MOhm), decaying over about
       100 us through the strap.
     - medium
     - ENHB pulls RES (MPDR 1/1) and the OTA's TAIL (MPDT 0.5/0.5) to VSS, and PG's pull-up MPU is
       weak (0.5/2), so RES is pulled down faster than PG rises. MPDR leaks 5.6 pA at ff_hot
       while the reader is on, against 1.2 nA allowed.
     - new row powerdown_res (startup.pd_mv, the highest V(RES) - VREF after ENA falls, at most
       14 mV) at every corner, both strap extremes and both loads; startup_rails watches TAIL;
       row reenable (bench reen: EN low 1.2 us after DONE, high again 10 us later, both codes
       right at both strap extremes and both loads, every corner).
   * - R4-3
     - reg_ota's tail at VDS 0.245 V against VDSAT 0.266 V at ss_cold, 3.0 V, VREF 1.386 V.
     - medium
     - the tail (MT1 66/1 since S1) copies its own diode (MB4 10/1) at 0.5 uA from a half VBN unit
       through a PMOS mirror, so it runs near weak inversion.
     - stab prints tail_sat_mv and mirror_sat_mv: 173 mV and 531 mV at ss_cold, VREF 1.386 V,
       1.21 MOhm, 100 pF (hand run of the stab deck on the sizes of S1).
   * - DP2
     - While VR is low the OTA's pair, not its tail, limits the current that pulls PG down, so
       RES could not be ready 20 us after ENA.
     - high
     - a slew path that bypasses the pair: a PMOS-pair detector compares RES with VR and, while
       RES is more than about 0.4 V below VR, a sink moves up to 4.7 uA from NZ into RES, tapering
       to zero, so it is off in regulation; the soft start's tau is 1.6 us at tt. RES is ready
       (within 3 mV, pin current within 2 %) 33 to 53 us after ENA at ss_cold and ff_hot, in
       place of 44 to 68 us; since S1 the sink hands over from 0.42 V
       of VR - RES, and RES is ready at most 62.04 us after ENA at ss_cold (30.1 kOhm, 1 pF, VREF
       1.386 V). WAIT is 66 clocks from that time with CLK 5 % fast (56 clocks from 53.3 us
       before the damper). The 50 us conversion needs 22 us and is missed after the recorded
       attempts (doc/failures.md): EN to DONE is at most 88.3 us (78.3 us before the damper).
     - startup rows at every corner; convert and convert_time at every corner; the stretch row
       convert_time_stretch, printed as missed.
   * - S1
     - At three sigma of offset, start-up overshot the RES window: 19.74 mV at ff_hot.
     - high
     - pair 4/20, mirror 4/12, tail 3.3 uA, Rz 10 x 1600 um, Rf 150 um, sink x12, RD 900 um.
     - startup_peak_3sigma: 8.06 mV worst.

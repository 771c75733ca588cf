* the sense path's logic as strap_analog wires it: ENA high and every DAC bit low (the DAC off),
* each at its logic level through a gate's resistance (2 kOhm) into its level shifter, which
* gives ENH and BN7 .. BN0 at VDD
vena ena_s 0 {vddl}
rena ena_s ena 2k
xlsen vddl vdd 0 ena enh enhb ls_up
vdoff doff 0 0
rd7 doff d7 2k
rd6 doff d6 2k
rd5 doff d5 2k
rd4 doff d4 2k
rd3 doff d3 2k
rd2 doff d2 2k
rd1 doff d1 2k
rd0 doff d0 2k
xls7 vddl vdd 0 d7 b7 bn7 ls_up
xls6 vddl vdd 0 d6 b6 bn6 ls_up
xls5 vddl vdd 0 d5 b5 bn5 ls_up
xls4 vddl vdd 0 d4 b4 bn4 ls_up
xls3 vddl vdd 0 d3 b3 bn3 ls_up
xls2 vddl vdd 0 d2 b2 bn2 ls_up
xls1 vddl vdd 0 d1 b1 bn1 ls_up
xls0 vddl vdd 0 d0 b0 bn0 ls_up

* strap_analog's DAC bits held as strap_ctrl holds them in the wait: the first threshold code, 7,
* each bit at its logic level through a gate's resistance (2 kOhm) into its level shifter; the
* including deck drives ENA
vdon don 0 {vddl}
vdoff doff 0 0
rd7 doff d7 2k
rd6 doff d6 2k
rd5 doff d5 2k
rd4 doff d4 2k
rd3 doff d3 2k
rd2 don d2 2k
rd1 don d1 2k
rd0 don d0 2k

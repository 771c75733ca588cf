* strap_analog's DAC bits held as strap_ctrl holds them in the wait: threshold 7's code, 152
* (bits 7, 4 and 3), each bit at its logic level through a gate's resistance (2 kOhm) into its
* level shifter; the including deck drives ENA
vdon don 0 {vddl}
vdoff doff 0 0
rd7 don d7 2k
rd6 doff d6 2k
rd5 doff d5 2k
rd4 don d4 2k
rd3 don d3 2k
rd2 doff d2 2k
rd1 doff d1 2k
rd0 doff d0 2k

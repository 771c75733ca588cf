* core fake, pass current that never falls to 1.1 uA

* pass current as in the other fakes, but never below 1.5 uA
.subckt sense_core VDD VSS PG RES ISR VBP ENH
bpass VDD RES i = 1.5u + 23.45u * (2.84691 - v(PG)) * u(2.84691 - v(PG))
bisr VDD ISR i = (1.5u + 23.45u * (2.84691 - v(PG)) * u(2.84691 - v(PG))) / 8
rx X VSS 1meg
rgc GC VSS 1meg
.ends sense_core

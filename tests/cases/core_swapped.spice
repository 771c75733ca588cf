* core fake, replica current of the wrong sign

* pass current falls 23.45 uA a volt of PG: 48.000 uA at PG = 0.8 V, 1.100 uA at 2.8 V, both on the sweep grid
.subckt sense_core VDD VSS PG RES ISR VBP ENH
bpass VDD RES i = 23.45u * (2.84691 - v(PG))
bisr VDD ISR i = -23.45u * (2.84691 - v(PG)) / 8
rx X VSS 1meg
rgc GC VSS 1meg
.ends sense_core

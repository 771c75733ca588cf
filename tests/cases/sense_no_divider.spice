* sense fakes without a divider

* bias: sink IBIAS, hold the bias voltages
.subckt bias VDD VSS IBIAS ENH VBN VBNC VBP IDREF
rin IBIAS VSS 500k
vbn VBN VSS 0.9
vbnc VBNC VSS 1.3
vbp VBP VSS 2.0
rref IDREF VSS 1meg
.ends bias

* regulator: put the pass gate at VREF
.subckt reg_ota VDD VSS VREF RES PG VBN VBNC ENH
epg PG VSS VREF VSS 1
.ends reg_ota

* sense core: hold RES at the gate voltage, source ISR = I(RES) / 8 - 2.75 nA;
* after the divider 16 ISNS / I(RES) - 1 = -22 nA / I(RES), worst at the lowest current
.subckt sense_core VDD VSS PG RES ISR VBP ENH
ehold hold VSS PG VSS 1
vsen hold RES 0
bisr VSS ISR i = i(vsen) / 8 - 2.75n
.ends sense_core

* divider: left out, so the bench names an unknown subcircuit

* DAC: load only
.subckt idac VDD VSS IDREF BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 IDAC
rout IDAC VSS 1meg
.ends idac

* comparator: source ISNS from a fixed node
.subckt icmp VDD VSS IDAC ISNS VBN VBP ENH CMPO
eisns ISNS VSS VDD VSS 0.6
rcmpo CMPO VSS 1meg
.ends icmp

* level shifters: Y at VDD when A is above half VDDL, YB its inverse; ls_dn a load only
.subckt ls_up VDDL VDD VSS A Y YB
by Y VSS v = v(A, VSS) > 0.5 * v(VDDL, VSS) ? v(VDD, VSS) : 0
byb YB VSS v = v(A, VSS) > 0.5 * v(VDDL, VSS) ? 0 : v(VDD, VSS)
.ends ls_up
.subckt ls_dn VDD VDDL VSS A Y
ry Y VSS 1meg
.ends ls_dn

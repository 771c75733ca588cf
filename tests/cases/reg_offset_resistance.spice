* reg fake, 5 mV offset and 100 Ohm

.subckt strap_analog VDD VDDL VSS VREF IBIAS RES ENA D7 D6 D5 D4 D3 D2 D1 D0 CMPL

* hold RES from VREF + 5 mV through 100 Ohm: V(RES) = (VREF + 5 mV) R / (R + 100),
* worst at the highest strap
ehold hold off VREF VSS 1
voff off VSS 5m
rout hold RES 100

* sink IBIAS, drive CMPL
rbias IBIAS VSS 500k
rcmpl CMPL VSS 1meg

.ends strap_analog

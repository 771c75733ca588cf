* reg fake, 100 Ohm source

.subckt strap_analog VDD VDDL VSS VREF IBIAS RES ENA D7 D6 D5 D4 D3 D2 D1 D0 CMPL

* hold RES from VREF through 100 Ohm: V(RES) = VREF R / (R + 100), worst at the lowest strap
ehold hold VSS VREF VSS 1
rout hold RES 100

* load VREF with 20 nA while ENA is low
bvref VREF VSS i = 20n * (1 - u(v(ENA) - 0.5 * v(VDDL)))

* sink IBIAS, drive CMPL
rbias IBIAS VSS 500k
rcmpl CMPL VSS 1meg

.ends strap_analog

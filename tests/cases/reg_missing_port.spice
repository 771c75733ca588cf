* reg fake without CMPL

* lack the CMPL port, so the bench's instance has one node too many
.subckt strap_analog VDD VDDL VSS VREF IBIAS RES ENA D7 D6 D5 D4 D3 D2 D1 D0

ehold hold VSS VREF VSS 1
rout hold RES 100
rbias IBIAS VSS 500k

.ends strap_analog

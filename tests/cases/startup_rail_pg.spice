* startup fake, PG 250 mV above VDD, X 100 mV below VSS

.subckt strap_analog VDD VDDL VSS VREF IBIAS RES ENA D7 D6 D5 D4 D3 D2 D1 D0 CMPL

* count time since ENA rose, 1 V per us; the resistor only sets the start at 0 V
bclock VSS elapsed i = 1u * u(v(ENA) - 0.5 * v(VDDL))
cclock elapsed VSS 1p
rclock elapsed VSS 1e15

* raise RES to VREF - 1 mV with a 5 us time constant
bres RES VSS v = (v(VREF) - 0.001) * (1 - exp(-v(elapsed) / 5))

* sink IBIAS, drive CMPL
rbias IBIAS VSS 500k
rcmpl CMPL VSS 1meg

* PG above VDD and ISR below VSS, flat from 10.5 to 11.5 us
bpg PG VSS v = v(VDD) + pwl(v(elapsed), 0, 0, 10, 0, 10.5, 0.25, 11.5, 0.25, 12, 0, 1000, 0)
bisr ISR VSS v = 0.5
xcore VSS elapsed startup_core
xreg VSS startup_reg

.ends strap_analog

* X and GC below VSS, flat from 20.5 to 21.5 us
.subckt startup_core VSS elapsed
bx X VSS v = 1 - pwl(v(elapsed), 0, 0, 20, 0, 20.5, 1.1, 21.5, 1.1, 22, 0, 1000, 0)
bgc GC VSS v = 0.6 - pwl(v(elapsed), 0, 0, 20, 0, 20.5, 0, 21.5, 0, 22, 0, 1000, 0)
.ends startup_core

* the regulator amplifier's tail, inside the rails
.subckt startup_reg VSS
rtail TAIL VSS 1meg
.ends startup_reg

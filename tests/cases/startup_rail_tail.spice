* startup fake, TAIL 150 mV below VSS, RES 120 mV below VSS

.subckt strap_analog VDD VDDL VSS VREF IBIAS RES ENA D7 D6 D5 D4 D3 D2 D1 D0 CMPL

* count time since ENA rose, 1 V per us; the resistor only sets the start at 0 V
bclock VSS elapsed i = 1u * u(v(ENA) - 0.5 * v(VDDL))
cclock elapsed VSS 1p
rclock elapsed VSS 1e15

* raise RES to VREF - 1 mV with a 5 us time constant, then dip to 120 mV below VSS from 60.5 to 61.5 us
bres RES VSS v = (v(VREF) - 0.001) * (1 - exp(-v(elapsed) / 5)) - pwl(v(elapsed), 0, 0, 60, 0, 60.5, 1.519, 61.5, 1.519, 62, 0, 1000, 0)

* sink IBIAS, drive CMPL
rbias IBIAS VSS 500k
rcmpl CMPL VSS 1meg

* PG above VDD and ISR below VSS, flat from 10.5 to 11.5 us
bpg PG VSS v = v(VDD) + pwl(v(elapsed), 0, 0, 10, 0, 10.5, 0, 11.5, 0, 12, 0, 1000, 0)
bisr ISR VSS v = 0.5
xcore VSS elapsed startup_core
xreg VSS elapsed startup_reg

.ends strap_analog

* X and GC below VSS, flat from 20.5 to 21.5 us
.subckt startup_core VSS elapsed
bx X VSS v = 1 - pwl(v(elapsed), 0, 0, 20, 0, 20.5, 0.1, 21.5, 0.1, 22, 0, 1000, 0)
bgc GC VSS v = 0.6 - pwl(v(elapsed), 0, 0, 20, 0, 20.5, 0, 21.5, 0, 22, 0, 1000, 0)
.ends startup_core

* TAIL below VSS, flat from 30.5 to 31.5 us
.subckt startup_reg VSS elapsed
btail TAIL VSS v = 0.4 - pwl(v(elapsed), 0, 0, 30, 0, 30.5, 0.55, 31.5, 0.55, 32, 0, 1000, 0)
.ends startup_reg

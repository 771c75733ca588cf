* startup fake, RES kicked 30 mV above VREF as ENA falls, then discharged

.subckt strap_analog VDD VDDL VSS VREF IBIAS RES ENA D7 D6 D5 D4 D3 D2 D1 D0 CMPL

* count time since ENA rose, 1 V per us; the resistor only sets the start at 0 V
bclock VSS elapsed i = 1u * u(v(ENA) - 0.5 * v(VDDL))
cclock elapsed VSS 1p
rclock elapsed VSS 1e15

* count time since ENA fell, once it has been high
boff VSS down i = 1u * u(0.5 * v(VDDL) - v(ENA)) * u(v(elapsed) - 0.5)
coff down VSS 1p
roff down VSS 1e15

* raise RES to VREF - 1 mV with a 5 us time constant; after ENA falls, step to VREF + 30 mV
* and fall to VSS with a 2 us time constant
bres RES VSS v = v(down) < 1e-6 ? (v(VREF) - 0.001) * (1 - exp(-v(elapsed) / 5)) : (v(VREF) + 0.03) * exp(-v(down) / 2)

* sink IBIAS, drive CMPL
rbias IBIAS VSS 500k
rcmpl CMPL VSS 1meg

* core nodes that the bench probes, inside the rails
rpg PG VDD 1meg
risr ISR VSS 1meg
xcore VSS startup_core
xreg VSS startup_reg

.ends strap_analog

.subckt startup_core VSS
rx X VSS 1meg
rgc GC VSS 1meg
.ends startup_core

* the regulator amplifier's tail, inside the rails
.subckt startup_reg VSS
rtail TAIL VSS 1meg
.ends startup_reg

* startup fake, 20 mV overshoot

.subckt strap_analog VDD VDDL VSS VREF IBIAS RES ENA D7 D6 D5 D4 D3 D2 D1 D0 CMPL

* count time since ENA rose, 1 V per us; the resistor only sets the start at 0 V
bclock VSS elapsed i = 1u * u(v(ENA) - 0.5 * v(VDDL))
cclock elapsed VSS 1p
rclock elapsed VSS 1e15

* ramp RES to VREF + 20 mV in 20 us, then decay to VREF with a 20 us time constant
bres RES VSS v = v(elapsed) < 20 ? (v(VREF) + 0.02) * v(elapsed) / 20 : v(VREF) + 0.02 * exp(-(v(elapsed) - 20) / 20)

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

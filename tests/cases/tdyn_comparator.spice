* tdyn fake, delay falling with code

.subckt strap_analog VDD VDDL VSS VREF IBIAS RES ENA D7 D6 D5 D4 D3 D2 D1 D0 CMPL

* hold RES at VREF
ehold hold VSS VREF VSS 1
vsen hold RES 0

* decode the DAC code from the logic-level bits
bcode code VSS v = 128 * u(v(D7) - 0.5 * v(VDDL)) + 64 * u(v(D6) - 0.5 * v(VDDL))
+ + 32 * u(v(D5) - 0.5 * v(VDDL)) + 16 * u(v(D4) - 0.5 * v(VDDL)) + 8 * u(v(D3) - 0.5 * v(VDDL))
+ + 4 * u(v(D2) - 0.5 * v(VDDL)) + 2 * u(v(D1) - 0.5 * v(VDDL)) + u(v(D0) - 0.5 * v(VDDL))

* aim CMPL at VDDL while I(RES) / 16 exceeds code x 15.625 nA
baim aim VSS v = v(VDDL) * u(i(vsen) / 16 - 15.625n * v(code))

* settle CMPL on the aim with tau = 14 us / code, 1 us at code 14; the bench's 5 fF adds 50 ppm
ccmpl CMPL VSS 100p
bsettle VSS CMPL i = 100p * (v(aim) - v(CMPL)) * max(v(code), 1) / 14u

* sink IBIAS
rbias IBIAS VSS 500k

.ends strap_analog

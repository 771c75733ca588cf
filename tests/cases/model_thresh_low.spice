* model thresh fake: trips at 0.6 x code x 0.25 uA, outside the thresh deck's own window

.subckt strap_analog VDD VDDL VSS VREF IBIAS RES ENA D7 D6 D5 D4 D3 D2 D1 D0 CMPL

* hold RES at VREF; show the pin current at isense, 1 V per uA
ehold hold VSS VREF VSS 1
vsen hold RES 0
bsense isense VSS v = i(vsen) * 1e6

* decode the DAC code from the logic-level bits
bcode code VSS v = 128 * u(v(D7) - 0.5 * v(VDDL)) + 64 * u(v(D6) - 0.5 * v(VDDL))
+ + 32 * u(v(D5) - 0.5 * v(VDDL)) + 16 * u(v(D4) - 0.5 * v(VDDL)) + 8 * u(v(D3) - 0.5 * v(VDDL))
+ + 4 * u(v(D2) - 0.5 * v(VDDL)) + 2 * u(v(D1) - 0.5 * v(VDDL)) + u(v(D0) - 0.5 * v(VDDL))

* compare in an instance xcmp, whose node cmp the bench probes
xcmp VDD VDDL VSS code isense CMPL strap_analog_cmp

* sink IBIAS
rbias IBIAS VSS 500k

.ends strap_analog

* cross VDD/2 at 0.6 x code x 0.25 uA of pin current, 1 V per code x 0.25 uA, linear over the window
.subckt strap_analog_cmp VDD VDDL VSS CODE ISENSE CMPL
bcmp cmp VSS v = max(0, min(v(VDD), 0.5 * v(VDD) + (v(ISENSE) - 0.15 * v(CODE)) / (0.25 * v(CODE) + 1e-3)))
bcmpl CMPL VSS v = v(VDDL) * u(v(cmp) - 0.5 * v(VDD))
.ends strap_analog_cmp

* reen fake, sense gain doubled from 86 us on (after the first conversion, before the second EN)

* its ideal steps run at the deck's own charge tolerance (1e-15 C); at 1e-18 C the time step
* stalled at every step of a B source

.subckt strap_analog VDD VDDL VSS VREF IBIAS RES ENA D7 D6 D5 D4 D3 D2 D1 D0 CMPL

* make the enable a 0 or 1 level with a 10 ns time constant, so RES charges its load gently
bstep step VSS v = u(v(ENA) - 0.5 * v(VDDL))
rstep step on 1k
con on VSS 10p

* hold RES at VREF while enabled; the source returns to VSS, so C dV/dt stays out of VDD
bhold hold VSS v = v(VREF) * v(on)
vsen hold RES 0

* decode the DAC code from the logic-level bits
bcode code VSS v = 128 * u(v(D7) - 0.5 * v(VDDL)) + 64 * u(v(D6) - 0.5 * v(VDDL))
+ + 32 * u(v(D5) - 0.5 * v(VDDL)) + 16 * u(v(D4) - 0.5 * v(VDDL)) + 8 * u(v(D3) - 0.5 * v(VDDL))
+ + 4 * u(v(D2) - 0.5 * v(VDDL)) + 2 * u(v(D1) - 0.5 * v(VDDL)) + u(v(D0) - 0.5 * v(VDDL))

* raise CMPL while I(RES) / 16 exceeds the code's current, and from 86 us on while 2 I(RES) / 16
* does, as a sense path that comes back from power-down with twice the gain would; 10 ns edge
bcmp cmp VSS v = v(VDDL) * u((time > 86u ? 2 : 1) * i(vsen) / 16 - 15.625n * v(code))
rcmp cmp CMPL 1k
ccmp CMPL VSS 10p

* sink IBIAS
rbias IBIAS VSS 500k

.ends strap_analog

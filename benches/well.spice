* n-well to substrate junction capacitance, for the drawn cascode's well at X
* Typed in from the kit's ngspice diode models, the n-well to substrate diode (ddnwpsub) with no
* n-buried layer (xd = 0): its area and edge capacitance terms, which leak nothing. The kit keeps
* these models inside that subcircuit, so a bench cannot name them.
.model well_area d tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=70.13e-18 mj=0.3874 vj=0.3357
+ cjsw=471.3008e-18 mjsw=0.2842892 php=0.6372219 bv=262.7082 nbv=200
.model well_edge d tnom=27 level=1 tlevc=0 tlev=2 jsw=1e-25 cjsw=389.8354e-18 mjsw=0.3029153
+ php=0.51 bv=213.2898 nbv=200

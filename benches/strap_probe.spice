* strap_analog with reg_ota's RES input brought out as RESP, so that the stab bench can break the
* regulation loop there with Tian's probe (a voltage in series from RES to RESP, a current into RES).
* Every other line is netlist/strap_analog.spice's; make test compares the two.

.subckt strap_probe VDD VDDL VSS VREF IBIAS RES RESP ENA D7 D6 D5 D4 D3 D2 D1 D0 CMPL

* enable and DAC bits up to VDD; BNk low turns bit k on
xlsen VDDL VDD VSS ENA ENH ENHB ls_up
xls7 VDDL VDD VSS D7 B7 BN7 ls_up
xls6 VDDL VDD VSS D6 B6 BN6 ls_up
xls5 VDDL VDD VSS D5 B5 BN5 ls_up
xls4 VDDL VDD VSS D4 B4 BN4 ls_up
xls3 VDDL VDD VSS D3 B3 BN3 ls_up
xls2 VDDL VDD VSS D2 B2 BN2 ls_up
xls1 VDDL VDD VSS D1 B1 BN1 ls_up
xls0 VDDL VDD VSS D0 B0 BN0 ls_up

* bias
xbias VDD VSS IBIAS ENH VBN VBNC VBP IDREF bias

* pin regulator and replica sense
xreg VDD VSS VREF RESP PG VBN VBNC ENH reg_ota
xcore VDD VSS PG RES ISR VBP ENH sense_core
xdiv VDD VSS ISR ISNS VBNC sense_div

* threshold DAC and comparator
xdac VDD VSS IDREF BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 IDAC idac
xcmp VDD VSS IDAC ISNS VBN VBP ENH CMPO icmp
xlsdn VDD VDDL VSS CMPO CMPL ls_dn


.ends strap_probe

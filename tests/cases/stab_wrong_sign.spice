* stab fake, positive feedback

.subckt strap_probe VDD VDDL VSS VREF IBIAS RES RESP ENA D7 D6 D5 D4 D3 D2 D1 D0 CMPL

* build the regulation loop in an instance xreg, whose input RESP the bench joins to RES by its
* probe; the output divides 2:1 into the input's 1 Ohm load, so a is twice the loop gain and a
* bench that used the voltage injection alone would read another loop;
* polarity -1 makes T = -a / (...), margin -180 - 89.427 - 45 = -134.427 deg
xreg VSS VREF RESP RES stab_reg a=282.85686 fp1=1k fp2=100k polarity=-1

* build the sense loop in an instance xcore, whose nodes x and xg the bench probes;
* polarity -1 makes T = -a / (...), margin -180 - 89.714 - 30 = -119.714 deg
xcore VSS RES stab_core a=230.94300 fp1=10k fp2=3.4641016meg polarity=-1

* tie off the logic side
rcmpl CMPL VSS 1meg
rbias IBIAS VSS 500k

* PG for the mirror's operating point
vpg PG VSS 2

.ends strap_probe

* RES = T (VR - RESP) with T = a / 2 / ((1 + s / 2 pi fp1) (1 + s / 2 pi fp2)), RESP joined to RES
.subckt stab_reg VSS VREF RESP RES a=1 fp1=1k fp2=100k polarity=1

* filter VREF into VR, 40 kHz, so a bench that takes VREF for VR reads a wrong loop
rvr VREF vr 4meg
cvr vr VSS 1p

* amplify the error with the first pole
gerr VSS n1 vr RESP {polarity * 1m}
r1 n1 VSS {a * 1k}
c1 n1 VSS {1 / (6.2831853 * fp1 * a * 1k)}

* buffer into the second pole
ebuf n2s VSS n1 VSS 1
r2 n2s n2 10k
c2 n2 VSS {1 / (6.2831853 * fp2 * 10k)}

* drive RES through 1 Ohm into the input's 1 Ohm, which the probe joins to RES
eout n3 VSS n2 VSS 1
rout n3 RES 1
rin RESP VSS 1
* give the bench the amplifier devices whose operating point it prints, off the loop
vop op VSS 1.2
xmn1 op op tail VSS sg13_hv_nmos w=5u l=20u ng=1 m=1
xmt1 tail op VSS VSS sg13_hv_nmos w=4u l=20u ng=1 m=1
xmp4 VSS op op op sg13_hv_pmos w=4u l=20u ng=1 m=1
xmpdr op VSS VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 m=1
xrz1 op VSS VSS rsil w=0.5u l=100u m=1 b=0
xrz2 op VSS VSS rsil w=0.5u l=100u m=1 b=0
xrz3 op VSS VSS rsil w=0.5u l=100u m=1 b=0
xrz4 op VSS VSS rsil w=0.5u l=100u m=1 b=0
xrz5 op VSS VSS rsil w=0.5u l=100u m=1 b=0
xrz6 op VSS VSS rsil w=0.5u l=100u m=1 b=0
xrz7 op VSS VSS rsil w=0.5u l=100u m=1 b=0
xrz8 op VSS VSS rsil w=0.5u l=100u m=1 b=0
xrz9 op VSS VSS rsil w=0.5u l=100u m=1 b=0
xrz10 op VSS VSS rsil w=0.5u l=100u m=1 b=0
.ends stab_reg

* X = -T (XG - RES) with T = a / ((1 + s / 2 pi fp1) (1 + s / 2 pi fp2))
.subckt stab_core VSS RES a=1 fp1=10k fp2=1meg polarity=1

* join X to the amplifier input through the 30 Ohm strip; load the input with 2 kOhm and
* 0.1 pF, so the current injection weighs as much as the voltage injection
rstrip x xg 30
rg xg VSS 2k
cg xg VSS 0.1p

* amplify XG - RES with the first pole
gamp VSS o xg RES 1m
ro o VSS {a * 1k}
co o VSS {1 / (6.2831853 * fp1 * a * 1k)}

* pull X down from the amplifier output; the probe joins X and XG (the strip carries
* nothing), so rx || rg = 1 kOhm and cx + cg set the gain and fp2
gcas x VSS o VSS {polarity * 1m}
rx x VSS 2k
cx x VSS {1 / (6.2831853 * fp2 * 1k) - 0.1p}
.ends stab_core

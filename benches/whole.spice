* whole circuit: strap_analog and strap_ctrl on Icarus, with the bench's CLK and EN
* the including deck defines the model ctrl, since only a deck's own text gets $ROOT

* the including deck sets the CLK period, tclk
* clock and enable, 2 ns edges through 1 kOhm; EN rises at 2.2 us
vclk clk_s 0 pulse(0 {vddl} {tclk / 2} 2n 2n {tclk / 2 - 2n} {tclk})
rclk clk_s clk 1k
ven en_s 0 pwl(0 0 2.2u 0 2.202u {vddl})
ren en_s en 1k

xana vdd vddl 0 vref ibias res ena d7 d6 d5 d4 d3 d2 d1 d0 cmpl strap_analog

* the cascode's well at X, 7.06 x 8.58 um as drawn, to the substrate: the kit's n-well junction
* capacitance (area and edge diodes of its n-well diode, which leak nothing; models in well.spice,
* which the including deck reads); the extraction has none
dwellarea 0 xana.xcore.x well_area area=60.57 pj=31.28
dwelledge 0 xana.xcore.x well_edge area=1e-10 pj=14.4

* logic outputs drive the level shifters through a gate's resistance and edge
* one threshold: a window would pass X to Icarus, where 0-X-1 counts as two rising edges
.model to_d adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1n fall_delay=1n)
.model to_a dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=1n t_fall=1n)
abr_in [clk en cmpl] [dclk den dcmp] to_d
actrl [dclk den dcmp] [dena ddone db7 db6 db5 db4 db3 db2 db1 db0 dc2 dc1 dc0] ctrl
abr_out [dena db7 db6 db5 db4 db3 db2 db1 db0] [ena_s d7_s d6_s d5_s d4_s d3_s d2_s d1_s d0_s] to_a
abr_flag [ddone dc2 dc1 dc0] [done code2 code1 code0] to_a
rena ena_s ena 2k
rd7 d7_s d7 2k
rd6 d6_s d6 2k
rd5 d5_s d5 2k
rd4 d4_s d4 2k
rd3 d3_s d3 2k
rd2 d2_s d2 2k
rd1 d1_s d1 2k
rd0 d0_s d0 2k
cdone done 0 20f
ccode2 code2 0 20f
ccode1 code1 0 20f
ccode0 code0 0 20f

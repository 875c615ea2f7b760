.subckt test_mode_logic clk rst_n test_en cmp_i cmp_q trim_en trim_load trim_in0 trim_in1 trim_in2
+ trim_in3 trim_in4 int1_reset int2_reset test_sel dac_i dac_q
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 if_negative done timeout
+ trim0 trim1 trim2 trim3 trim4 trim_fail vdd vss

* input thresholds at half the supply
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(test_en vss) %vd(cmp_i vss) %vd(cmp_q vss)
+ %vd(trim_en vss) %vd(trim_load vss) %vd(trim_in4 vss) %vd(trim_in3 vss) %vd(trim_in2 vss)
+ %vd(trim_in1 vss) %vd(trim_in0 vss)]
+ [dclk drst_n dtest_en dcmp_i dcmp_q dtrim_en dtrim_load dtrim_in4 dtrim_in3 dtrim_in2 dtrim_in1
+ dtrim_in0] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

alogic [dclk drst_n dtest_en dcmp_i dcmp_q dtrim_en dtrim_load dtrim_in4 dtrim_in3 dtrim_in2
+ dtrim_in1 dtrim_in0]
+ [dint1_reset dint2_reset dtest_sel ddac_i ddac_q dcount8 dcount7 dcount6 dcount5 dcount4
+ dcount3 dcount2 dcount1 dcount0 dif_negative ddone dtimeout dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim_fail] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/test_mode.vvp"]

* output drivers, 1 ns edges through 200 ohm
aoutputs [dint1_reset dint2_reset dtest_sel ddac_i ddac_q dcount8 dcount7 dcount6 dcount5 dcount4
+ dcount3 dcount2 dcount1 dcount0 dif_negative ddone dtimeout dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dtrim_fail]
+ [xint1_reset xint2_reset xtest_sel xdac_i xdac_q xcount8 xcount7 xcount6 xcount5 xcount4
+ xcount3 xcount2 xcount1 xcount0 xif_negative xdone xtimeout xtrim4 xtrim3 xtrim2 xtrim1 xtrim0
+ xtrim_fail] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n

rint1_reset xint1_reset int1_reset 200
rint2_reset xint2_reset int2_reset 200
rtest_sel xtest_sel test_sel 200
rdac_i xdac_i dac_i 200
rdac_q xdac_q dac_q 200
rcount0 xcount0 count0 200
rcount1 xcount1 count1 200
rcount2 xcount2 count2 200
rcount3 xcount3 count3 200
rcount4 xcount4 count4 200
rcount5 xcount5 count5 200
rcount6 xcount6 count6 200
rcount7 xcount7 count7 200
rcount8 xcount8 count8 200
rif_negative xif_negative if_negative 200
rdone xdone done 200
rtimeout xtimeout timeout 200
rtrim0 xtrim0 trim0 200
rtrim1 xtrim1 trim1 200
rtrim2 xtrim2 trim2 200
rtrim3 xtrim3 trim3 200
rtrim4 xtrim4 trim4 200
rtrim_fail xtrim_fail trim_fail 200

* pad and wire load of each output
cint1_reset int1_reset vss 20f
cint2_reset int2_reset vss 20f
ctest_sel test_sel vss 20f
cdac_i dac_i vss 20f
cdac_q dac_q vss 20f
ccount0 count0 vss 20f
ccount1 count1 vss 20f
ccount2 count2 vss 20f
ccount3 count3 vss 20f
ccount4 count4 vss 20f
ccount5 count5 vss 20f
ccount6 count6 vss 20f
ccount7 count7 vss 20f
ccount8 count8 vss 20f
cif_negative if_negative vss 20f
cdone done vss 20f
ctimeout timeout vss 20f
ctrim0 trim0 vss 20f
ctrim1 trim1 vss 20f
ctrim2 trim2 vss 20f
ctrim3 trim3 vss 20f
ctrim4 trim4 vss 20f
ctrim_fail trim_fail vss 20f

.ends test_mode_logic

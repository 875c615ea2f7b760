* loop gains of the first integrator's i-path ota, differential and common mode

* supplies, bias and references
vdd vdd 0 {vdd}
vss vss 0 0
vdd_ota vdd_ota 0 {vdd}
xbias ibias1 ibias2 ibias3 ibias4 vocm vdd vss bias
vreset reset_source 0 0
rreset reset_source reset 1k
vreset_b reset_b_source 0 {vdd}
rreset_b reset_b_source reset_b 1k

* dac held in one state, inputs at the same dc level
vdac_p dac_p_source 0 {vdd/2+0.5}
vdac_n dac_n_source 0 {vdd/2-0.5}
rdac_ip dac_p_source dac_i_p 300
rdac_in dac_n_source dac_i_n 300
rdac_qp dac_p_source dac_q_p 300
rdac_qn dac_n_source dac_q_n 300
vin_ip in_ip 0 {vdd/2+0.5}
vin_in in_in 0 {vdd/2-0.5}
rin_ip in_ip vin_i_p 300
rin_in in_in vin_i_n 300
vin_qp in_qp 0 {vdd/2+0.5}
vin_qn in_qn 0 {vdd/2-0.5}
rin_qp in_qp vin_q_p 300
rin_qn in_qn vin_q_n 300

* i-path ota opened at its outputs and at its control net
* the probe sources are zero at dc, so the bias point is that of the closed loops
xcore_i vg_i_p vg_i_n core_p core_n ctrl_core ibias1 vdd_ota vss ota_core
xcmfb_i y1_i_p y1_i_n vocm ctrl_cmfb ibias1 vdd_ota vss ota_cmfb
vprobe_p y1_i_p core_p dc 0 ac {dm_voltage}
vprobe_n y1_i_n core_n dc 0 ac {-dm_voltage}
iprobe_p 0 y1_i_p dc 0 ac {dm_current}
iprobe_n 0 y1_i_n dc 0 ac {-dm_current}
vprobe_c ctrl_core ctrl_cmfb dc 0 ac {cm_voltage}
iprobe_c 0 ctrl_core dc 0 ac {cm_current}

* q-path ota whole
xota_q vg_q_p vg_q_n y1_q_p y1_q_n vocm ibias2 vdd vss ota

* first integrator network, as in its cell
* input resistors
* 332 kohm at w 0.35 (a1 ts 0.235 from the loop script)
xrin_ip vin_i_p vg_i_p vss sky130_fd_pr__res_high_po w=0.35 l=332.9
xrin_in vin_i_n vg_i_n vss sky130_fd_pr__res_high_po w=0.35 l=332.9
xrin_qp vin_q_p vg_q_p vss sky130_fd_pr__res_high_po w=0.35 l=332.9
xrin_qn vin_q_n vg_q_n vss sky130_fd_pr__res_high_po w=0.35 l=332.9

* dac resistors, crossed for subtraction
xrdac_ip dac_i_p vg_i_n vss sky130_fd_pr__res_high_po w=0.35 l=332.9
xrdac_in dac_i_n vg_i_p vss sky130_fd_pr__res_high_po w=0.35 l=332.9
xrdac_qp dac_q_p vg_q_n vss sky130_fd_pr__res_high_po w=0.35 l=332.9
xrdac_qn dac_q_n vg_q_p vss sky130_fd_pr__res_high_po w=0.35 l=332.9

* cross-coupling, minus q into i and plus i into q
* 1.61 mohm sets 1/(r c1) to 2 pi 100 khz
xrc_ip y1_q_p vg_i_n vss sky130_fd_pr__res_high_po w=0.35 l=1621.1
xrc_in y1_q_n vg_i_p vss sky130_fd_pr__res_high_po w=0.35 l=1621.1
xrc_qp y1_i_p vg_q_p vss sky130_fd_pr__res_high_po w=0.35 l=1621.1
xrc_qn y1_i_n vg_q_n vss sky130_fd_pr__res_high_po w=0.35 l=1621.1

* split-zero t networks from the second integrator, switches open
xrt_ip1 y2_i_n t_i_p vss sky130_fd_pr__res_high_po w=0.35 l=722.7
xrt_ip2 t_i_p vg_i_p vss sky130_fd_pr__res_high_po w=0.35 l=722.7
xrt_in1 y2_i_p t_i_n vss sky130_fd_pr__res_high_po w=0.35 l=722.7
xrt_in2 t_i_n vg_i_n vss sky130_fd_pr__res_high_po w=0.35 l=722.7
xrt_i t_i_p t_i_n vss sky130_fd_pr__res_high_po w=0.35 l=48.26
xrt_qp1 y2_q_n t_q_p vss sky130_fd_pr__res_high_po w=0.35 l=722.7
xrt_qp2 t_q_p vg_q_p vss sky130_fd_pr__res_high_po w=0.35 l=722.7
xrt_qn1 y2_q_p t_q_n vss sky130_fd_pr__res_high_po w=0.35 l=722.7
xrt_qn2 t_q_n vg_q_n vss sky130_fd_pr__res_high_po w=0.35 l=722.7
xrt_q t_q_p t_q_n vss sky130_fd_pr__res_high_po w=0.35 l=48.26
xton_i t_i_p reset t_i_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_i t_i_p reset_b t_i_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xton_q t_q_p reset t_q_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_q t_q_p reset_b t_q_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitors, the trim banks at the power-up code
xc1_ip_1 vg_i_p y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_ip_2 vg_i_p y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_ip_3 vg_i_p y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_ip_4 vg_i_p y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_ip_b0 b0_ip y1_i_n sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00
xson_ip_b0 b0_ip vss vg_i_p vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsoff_ip_b0 b0_ip vdd vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_ip_b1 b1_ip y1_i_n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xson_ip_b1 b1_ip vss vg_i_p vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsoff_ip_b1 b1_ip vdd vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_ip_b2 b2_ip y1_i_n sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19
xson_ip_b2 b2_ip vdd vg_i_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsoff_ip_b2 b2_ip vss vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_ip_b3 b3_ip y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xson_ip_b3 b3_ip vdd vg_i_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsoff_ip_b3 b3_ip vss vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_ip_b4_1 b4_ip y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xc1_ip_b4_2 b4_ip y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xson_ip_b4 b4_ip vss vg_i_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsoff_ip_b4 b4_ip vdd vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_in_1 vg_i_n y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_in_2 vg_i_n y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_in_3 vg_i_n y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_in_4 vg_i_n y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_in_b0 b0_in y1_i_p sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00
xson_in_b0 b0_in vss vg_i_n vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsoff_in_b0 b0_in vdd vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_in_b1 b1_in y1_i_p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xson_in_b1 b1_in vss vg_i_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsoff_in_b1 b1_in vdd vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_in_b2 b2_in y1_i_p sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19
xson_in_b2 b2_in vdd vg_i_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsoff_in_b2 b2_in vss vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_in_b3 b3_in y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xson_in_b3 b3_in vdd vg_i_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsoff_in_b3 b3_in vss vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_in_b4_1 b4_in y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xc1_in_b4_2 b4_in y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xson_in_b4 b4_in vss vg_i_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsoff_in_b4 b4_in vdd vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qp_1 vg_q_p y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qp_2 vg_q_p y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qp_3 vg_q_p y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qp_4 vg_q_p y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qp_b0 b0_qp y1_q_n sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00
xson_qp_b0 b0_qp vss vg_q_p vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsoff_qp_b0 b0_qp vdd vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qp_b1 b1_qp y1_q_n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xson_qp_b1 b1_qp vss vg_q_p vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsoff_qp_b1 b1_qp vdd vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qp_b2 b2_qp y1_q_n sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19
xson_qp_b2 b2_qp vdd vg_q_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsoff_qp_b2 b2_qp vss vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qp_b3 b3_qp y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xson_qp_b3 b3_qp vdd vg_q_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsoff_qp_b3 b3_qp vss vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qp_b4_1 b4_qp y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xc1_qp_b4_2 b4_qp y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xson_qp_b4 b4_qp vss vg_q_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsoff_qp_b4 b4_qp vdd vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qn_1 vg_q_n y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qn_2 vg_q_n y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qn_3 vg_q_n y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qn_4 vg_q_n y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qn_b0 b0_qn y1_q_p sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00
xson_qn_b0 b0_qn vss vg_q_n vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsoff_qn_b0 b0_qn vdd vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qn_b1 b1_qn y1_q_p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xson_qn_b1 b1_qn vss vg_q_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsoff_qn_b1 b1_qn vdd vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qn_b2 b2_qn y1_q_p sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19
xson_qn_b2 b2_qn vdd vg_q_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsoff_qn_b2 b2_qn vss vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qn_b3 b3_qn y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xson_qn_b3 b3_qn vdd vg_q_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsoff_qn_b3 b3_qn vss vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qn_b4_1 b4_qn y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xc1_qn_b4_2 b4_qn y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xson_qn_b4 b4_qn vss vg_q_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsoff_qn_b4 b4_qn vdd vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output compensation
* sets the loop crossover near 50 mhz, below the folding pole
xcc_ip y1_i_p vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xcc_in y1_i_n vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xcc_qp y1_q_p vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xcc_qn y1_q_n vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15

* reset switches across c1
* lvt devices, because both ends sit at vdd/2 and must still conduct at 1.62 v, -40 c
xsn_ip y1_i_n reset vg_i_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp_ip y1_i_n reset_b vg_i_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn_in y1_i_p reset vg_i_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp_in y1_i_p reset_b vg_i_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn_qp y1_q_n reset vg_q_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp_qp y1_q_n reset_b vg_q_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn_qn y1_q_p reset vg_q_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp_qn y1_q_p reset_b vg_q_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
cw_y1_i_p y1_i_p vss 5f
cw_y1_i_n y1_i_n vss 5f
cw_y1_q_p y1_q_p vss 5f
cw_y1_q_n y1_q_n vss 5f

* second integrator as load
xint2 y1_i_p y1_i_n y1_q_p y1_q_n dac_i_p dac_i_n dac_q_p dac_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset reset_b
+ vss vss vdd vdd vss vdd vdd vss vss vdd vocm ibias3 ibias4 vdd vss integrator2

.param dm_voltage=0 dm_current=0 cm_voltage=0 cm_current=0

.control
save v(core_p) v(core_n) v(y1_i_p) v(y1_i_n) i(vprobe_p) i(vprobe_n) v(ctrl_core) v(ctrl_cmfb) i(vprobe_c) i(vdd_ota)
op
let ota_supply_ua = -i(vdd_ota)*1e6
print ota_supply_ua

* differential loop, voltage then current injection
alterparam dm_voltage=1
reset
ac dec 40 1k 2g
alterparam dm_voltage=0
alterparam dm_current=1
reset
ac dec 40 1k 2g
let tv = -(ac1.v(core_p)-ac1.v(core_n))/(ac1.v(y1_i_p)-ac1.v(y1_i_n))
let driver = ac2.i(vprobe_p)-ac2.i(vprobe_n)
let ti = driver/(2-driver)
let loop_dm = (tv*ti-1)/(tv+ti+2)
let loop_dm_db = db(loop_dm)
let loop_dm_deg = 180/pi*ph(loop_dm)
meas ac dm_crossover_hz when loop_dm_db=0 fall=last
meas ac dm_phase_deg find loop_dm_deg when loop_dm_db=0 fall=last
let pm_dm_deg = 180-abs(dm_phase_deg)
let dm_crossover_mhz = dm_crossover_hz/1e6
print pm_dm_deg dm_crossover_mhz

* common-mode loop
alterparam dm_current=0
alterparam cm_voltage=1
reset
ac dec 40 1k 2g
alterparam cm_voltage=0
alterparam cm_current=1
reset
ac dec 40 1k 2g
let tv_cm = -ac3.v(ctrl_cmfb)/ac3.v(ctrl_core)
let driver_cm = ac4.i(vprobe_c)
let ti_cm = driver_cm/(1-driver_cm)
let loop_cm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)
let loop_cm_db = db(loop_cm)
let loop_cm_deg = 180/pi*ph(loop_cm)
meas ac cm_crossover_hz when loop_cm_db=0 fall=last
meas ac cm_phase_deg find loop_cm_deg when loop_cm_db=0 fall=last
let pm_cm_deg = 180-abs(cm_phase_deg)
let cm_crossover_mhz = cm_crossover_hz/1e6
print pm_cm_deg cm_crossover_mhz
.endc
.end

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
* 461 kohm at w 0.35 (a1 ts 0.235 from the loop script)
xrin_ip vin_i_p vg_i_p vss sky130_fd_pr__res_high_po w=0.35 l=462.8
xrin_in vin_i_n vg_i_n vss sky130_fd_pr__res_high_po w=0.35 l=462.8
xrin_qp vin_q_p vg_q_p vss sky130_fd_pr__res_high_po w=0.35 l=462.8
xrin_qn vin_q_n vg_q_n vss sky130_fd_pr__res_high_po w=0.35 l=462.8

* dac resistors, crossed for subtraction
xrdac_ip dac_i_p vg_i_n vss sky130_fd_pr__res_high_po w=0.35 l=462.8
xrdac_in dac_i_n vg_i_p vss sky130_fd_pr__res_high_po w=0.35 l=462.8
xrdac_qp dac_q_p vg_q_n vss sky130_fd_pr__res_high_po w=0.35 l=462.8
xrdac_qn dac_q_n vg_q_p vss sky130_fd_pr__res_high_po w=0.35 l=462.8

* cross-coupling, minus q into i and plus i into q
* 2.24 mohm sets 1/(r c1) to 2 pi 100 khz
xrc_ip y1_q_p vg_i_n vss sky130_fd_pr__res_high_po w=0.35 l=2251.9
xrc_in y1_q_n vg_i_p vss sky130_fd_pr__res_high_po w=0.35 l=2251.9
xrc_qp y1_i_p vg_q_p vss sky130_fd_pr__res_high_po w=0.35 l=2251.9
xrc_qn y1_i_n vg_q_n vss sky130_fd_pr__res_high_po w=0.35 l=2251.9

* split-zero t networks from the second integrator, switches open
xrt_ip1 y2_i_n t_i_p vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
xrt_ip2 t_i_p vg_i_p vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
xrt_in1 y2_i_p t_i_n vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
xrt_in2 t_i_n vg_i_n vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
xrt_i t_i_p t_i_n vss sky130_fd_pr__res_high_po w=0.35 l=67.4
xrt_qp1 y2_q_n t_q_p vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
xrt_qp2 t_q_p vg_q_p vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
xrt_qn1 y2_q_p t_q_n vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
xrt_qn2 t_q_n vg_q_n vss sky130_fd_pr__res_high_po w=0.35 l=1004.1
xrt_q t_q_p t_q_n vss sky130_fd_pr__res_high_po w=0.35 l=67.4
xton_i t_i_p reset t_i_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_i t_i_p reset_b t_i_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xton_q t_q_p reset t_q_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_q t_q_p reset_b t_q_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitors
* 0.71 pf at 2.06 ff/um2
xc1_ip y1_i_n vg_i_p sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
xc1_in y1_i_p vg_i_n sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
xc1_qp y1_q_n vg_q_p sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
xc1_qn y1_q_p vg_q_n sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56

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
xint2 y1_i_p y1_i_n y1_q_p y1_q_n dac_i_p dac_i_n dac_q_p dac_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset reset_b vocm ibias3 ibias4 vdd vss integrator2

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

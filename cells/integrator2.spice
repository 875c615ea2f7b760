.subckt integrator2 y1_i_p y1_i_n y1_q_p y1_q_n dac_i_p dac_i_n dac_q_p dac_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset reset_b vocm ibias_i ibias_q vdd vss

* amplifiers
xota_i vg2_i_p vg2_i_n y2_i_p y2_i_n vocm ibias_i vdd vss ota
xota_q vg2_q_p vg2_q_n y2_q_p y2_q_n vocm ibias_q vdd vss ota

* integrating resistors
* 675 kohm at w 0.35 (a2 ts 0.228): 995 ohm per um of length plus 964 ohm of heads
* the typical model has 317 ohm/sq, not 325, so every resistor here reads 2.3 % low at tt, an rc error within the loop's range
xr2_ip y1_i_p vg2_i_p vss sky130_fd_pr__res_high_po w=0.35 l=676.9
xr2_in y1_i_n vg2_i_n vss sky130_fd_pr__res_high_po w=0.35 l=676.9
xr2_qp y1_q_p vg2_q_p vss sky130_fd_pr__res_high_po w=0.35 l=676.9
xr2_qn y1_q_n vg2_q_n vss sky130_fd_pr__res_high_po w=0.35 l=676.9

* feedforward capacitors
* k1 c2 = 0.376 pf (k1 0.752)
xck1_ip y1_i_p vg2_i_p sky130_fd_pr__cap_mim_m3_1 w=13.51 l=13.51
xck1_in y1_i_n vg2_i_n sky130_fd_pr__cap_mim_m3_1 w=13.51 l=13.51
xck1_qp y1_q_p vg2_q_p sky130_fd_pr__cap_mim_m3_1 w=13.51 l=13.51
xck1_qn y1_q_n vg2_q_n sky130_fd_pr__cap_mim_m3_1 w=13.51 l=13.51

* cross-coupling
* 3.18 mohm sets 1/(r c2) to 2 pi 100 khz
xrc_ip y2_q_p vg2_i_n vss sky130_fd_pr__res_high_po w=0.35 l=3195.2
xrc_in y2_q_n vg2_i_p vss sky130_fd_pr__res_high_po w=0.35 l=3195.2
xrc_qp y2_i_p vg2_q_p vss sky130_fd_pr__res_high_po w=0.35 l=3195.2
xrc_qn y2_i_n vg2_q_n vss sky130_fd_pr__res_high_po w=0.35 l=3195.2

* summation zero compensation from the other path
* 4.24 mohm is the cross-coupling value over k1
* they turn the other way from the cross-coupling, so that they cancel the rotation of ck1's zero
xrs_ip y1_q_p vg2_i_p vss sky130_fd_pr__res_high_po w=0.35 l=4254.8
xrs_in y1_q_n vg2_i_n vss sky130_fd_pr__res_high_po w=0.35 l=4254.8
xrs_qp y1_i_p vg2_q_n vss sky130_fd_pr__res_high_po w=0.35 l=4254.8
xrs_qn y1_i_n vg2_q_p vss sky130_fd_pr__res_high_po w=0.35 l=4254.8

* direct dac path for the loop delay
* 43 ff (kd 0.086)
xcd_ip dac_i_p vg2_i_n sky130_fd_pr__cap_mim_m3_1 w=4.57 l=4.57
xcd_in dac_i_n vg2_i_p sky130_fd_pr__cap_mim_m3_1 w=4.57 l=4.57
xcd_qp dac_q_p vg2_q_n sky130_fd_pr__cap_mim_m3_1 w=4.57 l=4.57
xcd_qn dac_q_n vg2_q_p sky130_fd_pr__cap_mim_m3_1 w=4.57 l=4.57

* integrating capacitors
* 0.5 pf at 2.06 ff/um2
xc2_ip y2_i_n vg2_i_p sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
xc2_in y2_i_p vg2_i_n sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
xc2_qp y2_q_n vg2_q_p sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58
xc2_qn y2_q_p vg2_q_n sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58

* output compensation
xcc_ip y2_i_p vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xcc_in y2_i_n vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xcc_qp y2_q_p vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xcc_qn y2_q_n vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15

* reset, r2 in series with a switch across c2
xrt_ip y2_i_n rst_i_p vss sky130_fd_pr__res_high_po w=0.35 l=676.9
xrt_in y2_i_p rst_i_n vss sky130_fd_pr__res_high_po w=0.35 l=676.9
xrt_qp y2_q_n rst_q_p vss sky130_fd_pr__res_high_po w=0.35 l=676.9
xrt_qn y2_q_p rst_q_n vss sky130_fd_pr__res_high_po w=0.35 l=676.9
* lvt devices, because both ends sit at vdd/2 and must still conduct at 1.62 v, -40 c
xsn_ip rst_i_p reset vg2_i_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_ip rst_i_p reset_b vg2_i_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn_in rst_i_n reset vg2_i_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_in rst_i_n reset_b vg2_i_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn_qp rst_q_p reset vg2_q_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_qp rst_q_p reset_b vg2_q_p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn_qn rst_q_n reset vg2_q_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp_qn rst_q_n reset_b vg2_q_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator inputs and wire estimates, with 4 ff for the amplifier's own output wiring
cw_y2_i_p y2_i_p vss 24f
cw_y2_i_n y2_i_n vss 24f
cw_y2_q_p y2_q_p vss 24f
cw_y2_q_n y2_q_n vss 24f
.ends integrator2

.subckt integrator1 vin_i_p vin_i_n vin_q_p vin_q_n dac_i_p dac_i_n dac_q_p dac_q_n vg_i_p vg_i_n vg_q_p vg_q_n
+ y1_i_p y1_i_n y1_q_p y1_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset reset_b split_off split_off_b vocm ibias_i ibias_q vdd vss

* amplifiers
xota_i vg_i_p vg_i_n y1_i_p y1_i_n vocm ibias_i vdd vss ota
xota_q vg_q_p vg_q_n y1_q_p y1_q_n vocm ibias_q vdd vss ota

* input resistors
* 461 kohm at w 0.35 (a1 ts 0.235 from the loop script): 995 ohm per um of length plus 964 ohm of heads, 162 um2 each for matching
* the typical model has 317 ohm/sq, not 325, so every resistor here reads 2.3 % low at tt (450.6 kohm), an rc error within the loop's range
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

* split-zero feedback, a t network per side from the second integrator
* two 1 mohm arms and 68 kohm between the p and n midpoints act as 31.4 mohm, which puts the ntf
* zeros at if +- 58 khz (g ts 0.00345). crossed, so that y2 is fed back negatively.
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

* split-zero feedback off while the second integrator is held in reset
* in the test mode y2 then follows y1 with a gain near 1.75, and the fed-back current would damp the
* ringing that is counted. a switch across each shunt leaves about 3 % of the feedback.
xton_i t_i_p split_off t_i_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.5 kohm at vcm, under a fortieth of the shunt
xtop_i t_i_p split_off_b t_i_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xton_q t_q_p split_off t_q_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_q t_q_p split_off_b t_q_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitors
* 0.71 pf at 2.06 ff/um2
xc1_ip_1 vg_i_p y1_i_n sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_ip_2 vg_i_p y1_i_n sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_ip_3 vg_i_p y1_i_n sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_ip_4 vg_i_p y1_i_n sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_in_1 vg_i_n y1_i_p sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_in_2 vg_i_n y1_i_p sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_in_3 vg_i_n y1_i_p sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_in_4 vg_i_n y1_i_p sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_qp_1 vg_q_p y1_q_n sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_qp_2 vg_q_p y1_q_n sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_qp_3 vg_q_p y1_q_n sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_qp_4 vg_q_p y1_q_n sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_qn_1 vg_q_n y1_q_p sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_qn_2 vg_q_n y1_q_p sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_qn_3 vg_q_n y1_q_p sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square
xc1_qn_4 vg_q_n y1_q_p sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ quarter of one 18.56 um square

* output compensation
* sets the loop crossover near 50 mhz, below the folding pole
xcc_ip_1 y1_i_p vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_ip_2 y1_i_p vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_ip_3 y1_i_p vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_ip_4 y1_i_p vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_in_1 y1_i_n vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_in_2 y1_i_n vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_in_3 y1_i_n vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_in_4 y1_i_n vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_qp_1 y1_q_p vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_qp_2 y1_q_p vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_qp_3 y1_q_p vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_qp_4 y1_q_p vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_qn_1 y1_q_n vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_qn_2 y1_q_n vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_qn_3 y1_q_n vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square
xcc_qn_4 y1_q_n vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=26.02 $ quarter of one 31.15 um square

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
.ends integrator1

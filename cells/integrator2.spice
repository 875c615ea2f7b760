.subckt integrator2 y1_i_p y1_i_n y1_q_p y1_q_n dac_i_p dac_i_n dac_q_p dac_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset reset_b
+ trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b vocm ibias_i ibias_q vdd vss

* amplifiers
xota_i vg2_i_p vg2_i_n y2_i_p y2_i_n vocm ibias_i vdd vss ota
xota_q vg2_q_p vg2_q_n y2_q_p y2_q_n vocm ibias_q vdd vss ota

* integrating resistors
* 843 kohm at w 0.35 (a2 ts 0.228): 995 ohm per um of length plus 964 ohm of heads
* the whole integrator sits at 1.25 of its first impedance, so that y1's load keeps the first amplifier's
* loaded gain while the first integrator's resistors come down for noise
* the typical model has 317 ohm/sq, not 325, so every resistor here reads 2.3 % low at tt, an rc error within the loop's range
xr2_ip y1_i_p vg2_i_p vss sky130_fd_pr__res_high_po w=0.35 l=846.4
xr2_in y1_i_n vg2_i_n vss sky130_fd_pr__res_high_po w=0.35 l=846.4
xr2_qp y1_q_p vg2_q_p vss sky130_fd_pr__res_high_po w=0.35 l=846.4
xr2_qn y1_q_n vg2_q_n vss sky130_fd_pr__res_high_po w=0.35 l=846.4

* feedforward capacitors, a trim bank each
* k1 c2 = 0.300 pf at code 12 (k1 0.752), 33 + code units of 6.67 ff, top plate on the switch

xck1_ip_fixed vg2_i_p y1_i_p sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ the fixed 33 units
xck1_ip_b0 ck1b0_ip y1_i_p sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65 $ 1 unit
xsck1on_ip_b0 ck1b0_ip trim0 vg2_i_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsck1off_ip_b0 ck1b0_ip trim0_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_ip_b1 ck1b1_ip y1_i_p sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ 2 units
xsck1on_ip_b1 ck1b1_ip trim1 vg2_i_p vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsck1off_ip_b1 ck1b1_ip trim1_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_ip_b2 ck1b2_ip y1_i_p sky130_fd_pr__cap_mim_m3_1 w=3.47 l=3.47 $ 4 units
xsck1on_ip_b2 ck1b2_ip trim2 vg2_i_p vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsck1off_ip_b2 ck1b2_ip trim2_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_ip_b3 ck1b3_ip y1_i_p sky130_fd_pr__cap_mim_m3_1 w=4.98 l=4.98 $ 8 units
xsck1on_ip_b3 ck1b3_ip trim3 vg2_i_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsck1off_ip_b3 ck1b3_ip trim3_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_ip_b4 ck1b4_ip y1_i_p sky130_fd_pr__cap_mim_m3_1 w=7.12 l=7.12 $ 16 units
xsck1on_ip_b4 ck1b4_ip trim4 vg2_i_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsck1off_ip_b4 ck1b4_ip trim4_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xck1_in_fixed vg2_i_n y1_i_n sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
xck1_in_b0 ck1b0_in y1_i_n sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65
xsck1on_in_b0 ck1b0_in trim0 vg2_i_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsck1off_in_b0 ck1b0_in trim0_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_in_b1 ck1b1_in y1_i_n sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xsck1on_in_b1 ck1b1_in trim1 vg2_i_n vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsck1off_in_b1 ck1b1_in trim1_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_in_b2 ck1b2_in y1_i_n sky130_fd_pr__cap_mim_m3_1 w=3.47 l=3.47
xsck1on_in_b2 ck1b2_in trim2 vg2_i_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsck1off_in_b2 ck1b2_in trim2_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_in_b3 ck1b3_in y1_i_n sky130_fd_pr__cap_mim_m3_1 w=4.98 l=4.98
xsck1on_in_b3 ck1b3_in trim3 vg2_i_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsck1off_in_b3 ck1b3_in trim3_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_in_b4 ck1b4_in y1_i_n sky130_fd_pr__cap_mim_m3_1 w=7.12 l=7.12
xsck1on_in_b4 ck1b4_in trim4 vg2_i_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsck1off_in_b4 ck1b4_in trim4_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xck1_qp_fixed vg2_q_p y1_q_p sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
xck1_qp_b0 ck1b0_qp y1_q_p sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65
xsck1on_qp_b0 ck1b0_qp trim0 vg2_q_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsck1off_qp_b0 ck1b0_qp trim0_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_qp_b1 ck1b1_qp y1_q_p sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xsck1on_qp_b1 ck1b1_qp trim1 vg2_q_p vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsck1off_qp_b1 ck1b1_qp trim1_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_qp_b2 ck1b2_qp y1_q_p sky130_fd_pr__cap_mim_m3_1 w=3.47 l=3.47
xsck1on_qp_b2 ck1b2_qp trim2 vg2_q_p vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsck1off_qp_b2 ck1b2_qp trim2_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_qp_b3 ck1b3_qp y1_q_p sky130_fd_pr__cap_mim_m3_1 w=4.98 l=4.98
xsck1on_qp_b3 ck1b3_qp trim3 vg2_q_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsck1off_qp_b3 ck1b3_qp trim3_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_qp_b4 ck1b4_qp y1_q_p sky130_fd_pr__cap_mim_m3_1 w=7.12 l=7.12
xsck1on_qp_b4 ck1b4_qp trim4 vg2_q_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsck1off_qp_b4 ck1b4_qp trim4_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xck1_qn_fixed vg2_q_n y1_q_n sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
xck1_qn_b0 ck1b0_qn y1_q_n sky130_fd_pr__cap_mim_m3_1 w=1.65 l=1.65
xsck1on_qn_b0 ck1b0_qn trim0 vg2_q_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsck1off_qn_b0 ck1b0_qn trim0_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_qn_b1 ck1b1_qn y1_q_n sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xsck1on_qn_b1 ck1b1_qn trim1 vg2_q_n vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsck1off_qn_b1 ck1b1_qn trim1_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_qn_b2 ck1b2_qn y1_q_n sky130_fd_pr__cap_mim_m3_1 w=3.47 l=3.47
xsck1on_qn_b2 ck1b2_qn trim2 vg2_q_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsck1off_qn_b2 ck1b2_qn trim2_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_qn_b3 ck1b3_qn y1_q_n sky130_fd_pr__cap_mim_m3_1 w=4.98 l=4.98
xsck1on_qn_b3 ck1b3_qn trim3 vg2_q_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsck1off_qn_b3 ck1b3_qn trim3_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xck1_qn_b4 ck1b4_qn y1_q_n sky130_fd_pr__cap_mim_m3_1 w=7.12 l=7.12
xsck1on_qn_b4 ck1b4_qn trim4 vg2_q_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsck1off_qn_b4 ck1b4_qn trim4_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cross-coupling
* 3.98 mohm sets 1/(r c2) to 2 pi 100 khz
xrc_ip y2_q_p vg2_i_n vss sky130_fd_pr__res_high_po w=0.35 l=3994.2
xrc_in y2_q_n vg2_i_p vss sky130_fd_pr__res_high_po w=0.35 l=3994.2
xrc_qp y2_i_p vg2_q_p vss sky130_fd_pr__res_high_po w=0.35 l=3994.2
xrc_qn y2_i_n vg2_q_n vss sky130_fd_pr__res_high_po w=0.35 l=3994.2

* summation zero compensation from the other path
* 5.29 mohm is the cross-coupling value over k1
* they turn the other way from the cross-coupling, so that they cancel the rotation of ck1's zero
xrs_ip y1_q_p vg2_i_p vss sky130_fd_pr__res_high_po w=0.35 l=5318.7
xrs_in y1_q_n vg2_i_n vss sky130_fd_pr__res_high_po w=0.35 l=5318.7
xrs_qp y1_i_p vg2_q_n vss sky130_fd_pr__res_high_po w=0.35 l=5318.7
xrs_qn y1_i_n vg2_q_p vss sky130_fd_pr__res_high_po w=0.35 l=5318.7

* direct dac path for the loop delay
* 36 ff (kd 0.086), left out of the trim: on the two largest bits it would gain 0.7 dB of worst
* trimmed peak sqnr (loop script), under the 1 dB that would pay for its switches
xcd_ip dac_i_p vg2_i_n sky130_fd_pr__cap_mim_m3_1 w=4.08 l=4.08
xcd_in dac_i_n vg2_i_p sky130_fd_pr__cap_mim_m3_1 w=4.08 l=4.08
xcd_qp dac_q_p vg2_q_n sky130_fd_pr__cap_mim_m3_1 w=4.08 l=4.08
xcd_qn dac_q_n vg2_q_p sky130_fd_pr__cap_mim_m3_1 w=4.08 l=4.08

* integrating capacitors, a trim bank each
* 0.398 pf at code 12, 33 + code units of 8.84 ff, squares sized on the model's area and perimeter terms
* each bit switched at its virtual-ground end and tied to vocm when off, as in the first integrator
* switch width in proportion to the bit, 6 um for 16 units keeps r_on c under 0.1 ns

xc2_ip_fixed vg2_i_p y2_i_n sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89 $ the fixed 33 units as one square, whose perimeter moves least over the corners
xc2_ip_b0 c2b0_ip y2_i_n sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92 $ 1 unit
xsc2on_ip_b0 c2b0_ip trim0 vg2_i_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsc2off_ip_b0 c2b0_ip trim0_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_ip_b1 c2b1_ip y2_i_n sky130_fd_pr__cap_mim_m3_1 w=2.79 l=2.79 $ 2 units
xsc2on_ip_b1 c2b1_ip trim1 vg2_i_p vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsc2off_ip_b1 c2b1_ip trim1_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_ip_b2 c2b2_ip y2_i_n sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4.02 $ 4 units
xsc2on_ip_b2 c2b2_ip trim2 vg2_i_p vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsc2off_ip_b2 c2b2_ip trim2_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_ip_b3 c2b3_ip y2_i_n sky130_fd_pr__cap_mim_m3_1 w=5.76 l=5.76 $ 8 units
xsc2on_ip_b3 c2b3_ip trim3 vg2_i_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsc2off_ip_b3 c2b3_ip trim3_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_ip_b4 c2b4_ip y2_i_n sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22 $ 16 units
xsc2on_ip_b4 c2b4_ip trim4 vg2_i_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsc2off_ip_b4 c2b4_ip trim4_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xc2_in_fixed vg2_i_n y2_i_p sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
xc2_in_b0 c2b0_in y2_i_p sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
xsc2on_in_b0 c2b0_in trim0 vg2_i_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsc2off_in_b0 c2b0_in trim0_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_in_b1 c2b1_in y2_i_p sky130_fd_pr__cap_mim_m3_1 w=2.79 l=2.79
xsc2on_in_b1 c2b1_in trim1 vg2_i_n vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsc2off_in_b1 c2b1_in trim1_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_in_b2 c2b2_in y2_i_p sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4.02
xsc2on_in_b2 c2b2_in trim2 vg2_i_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsc2off_in_b2 c2b2_in trim2_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_in_b3 c2b3_in y2_i_p sky130_fd_pr__cap_mim_m3_1 w=5.76 l=5.76
xsc2on_in_b3 c2b3_in trim3 vg2_i_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsc2off_in_b3 c2b3_in trim3_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_in_b4 c2b4_in y2_i_p sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22
xsc2on_in_b4 c2b4_in trim4 vg2_i_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsc2off_in_b4 c2b4_in trim4_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xc2_qp_fixed vg2_q_p y2_q_n sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
xc2_qp_b0 c2b0_qp y2_q_n sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
xsc2on_qp_b0 c2b0_qp trim0 vg2_q_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsc2off_qp_b0 c2b0_qp trim0_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_qp_b1 c2b1_qp y2_q_n sky130_fd_pr__cap_mim_m3_1 w=2.79 l=2.79
xsc2on_qp_b1 c2b1_qp trim1 vg2_q_p vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsc2off_qp_b1 c2b1_qp trim1_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_qp_b2 c2b2_qp y2_q_n sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4.02
xsc2on_qp_b2 c2b2_qp trim2 vg2_q_p vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsc2off_qp_b2 c2b2_qp trim2_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_qp_b3 c2b3_qp y2_q_n sky130_fd_pr__cap_mim_m3_1 w=5.76 l=5.76
xsc2on_qp_b3 c2b3_qp trim3 vg2_q_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsc2off_qp_b3 c2b3_qp trim3_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_qp_b4 c2b4_qp y2_q_n sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22
xsc2on_qp_b4 c2b4_qp trim4 vg2_q_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsc2off_qp_b4 c2b4_qp trim4_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xc2_qn_fixed vg2_q_n y2_q_p sky130_fd_pr__cap_mim_m3_1 w=11.89 l=11.89
xc2_qn_b0 c2b0_qn y2_q_p sky130_fd_pr__cap_mim_m3_1 w=1.92 l=1.92
xsc2on_qn_b0 c2b0_qn trim0 vg2_q_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsc2off_qn_b0 c2b0_qn trim0_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_qn_b1 c2b1_qn y2_q_p sky130_fd_pr__cap_mim_m3_1 w=2.79 l=2.79
xsc2on_qn_b1 c2b1_qn trim1 vg2_q_n vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsc2off_qn_b1 c2b1_qn trim1_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_qn_b2 c2b2_qn y2_q_p sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4.02
xsc2on_qn_b2 c2b2_qn trim2 vg2_q_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsc2off_qn_b2 c2b2_qn trim2_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_qn_b3 c2b3_qn y2_q_p sky130_fd_pr__cap_mim_m3_1 w=5.76 l=5.76
xsc2on_qn_b3 c2b3_qn trim3 vg2_q_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsc2off_qn_b3 c2b3_qn trim3_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc2_qn_b4 c2b4_qn y2_q_p sky130_fd_pr__cap_mim_m3_1 w=8.22 l=8.22
xsc2on_qn_b4 c2b4_qn trim4 vg2_q_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsc2off_qn_b4 c2b4_qn trim4_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output compensation
xcc_ip y2_i_p vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xcc_in y2_i_n vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xcc_qp y2_q_p vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15
xcc_qn y2_q_n vss sky130_fd_pr__cap_mim_m3_1 w=31.15 l=31.15

* reset, r2 in series with a switch across c2
xrt_ip y2_i_n rst_i_p vss sky130_fd_pr__res_high_po w=0.35 l=846.4
xrt_in y2_i_p rst_i_n vss sky130_fd_pr__res_high_po w=0.35 l=846.4
xrt_qp y2_q_n rst_q_p vss sky130_fd_pr__res_high_po w=0.35 l=846.4
xrt_qn y2_q_p rst_q_n vss sky130_fd_pr__res_high_po w=0.35 l=846.4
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

.subckt integrator1 vin_i_p vin_i_n vin_q_p vin_q_n dac_i_p dac_i_n dac_q_p dac_q_n vg_i_p vg_i_n vg_q_p vg_q_n
+ y1_i_p y1_i_n y1_q_p y1_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset reset_b split_off split_off_b
+ trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b vocm ibias_i ibias_q vdd vss

* amplifiers
xota_i vg_i_p vg_i_n y1_i_p y1_i_n vocm ibias_i vdd vss ota
xota_q vg_q_p vg_q_n y1_q_p y1_q_n vocm ibias_q vdd vss ota

* input resistors
* 332 kohm at w 0.35 (a1 ts 0.235 from the loop script): 995 ohm per um of length plus 964 ohm of heads, 117 um2 each for matching
* the whole integrator sits at 0.72 of its first impedance (r down, c1 up), which takes its thermal noise under -82 dbfs
* the typical model has 317 ohm/sq, not 325, so every resistor here reads 2.3 % low at tt, an rc error within the loop's range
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

* split-zero feedback, a t network per side from the second integrator
* two 720 kohm arms and 49 kohm between the p and n midpoints act as 22.6 mohm, which puts the ntf
* zeros at if +- 58 khz (g ts 0.00345). crossed, so that y2 is fed back negatively.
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

* split-zero feedback off while the second integrator is held in reset
* in the test mode y2 then follows y1 with a gain near 1.75, and the fed-back current would damp the
* ringing that is counted. a switch across each shunt leaves about 3 % of the feedback.
xton_i t_i_p split_off t_i_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1.5 kohm at vcm, a thirtieth of the shunt
xtop_i t_i_p split_off_b t_i_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xton_q t_q_p split_off t_q_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtop_q t_q_p split_off_b t_q_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitors, a trim bank each
* 33 + code units of c1/45 in the extracted layout, where the metal4-to-metal3 overlap beside each mim
* and the leads add 6 to 9 % to every square: 0.968 pf at code 12 there and 0.906 pf here. the squares
* are sized so that the extracted integrator resonates within 1 % of integrator2 at codes 0, 12 and 31.
* bit 4 is drawn under twice bit 3, because the lead of its upper square runs beside the compensation
* capacitor's lead to the same output.
* each bit switched at its virtual-ground end, and tied to vocm when off so that no plate floats
* switch width in proportion to the bit, so that r_on c stays under 0.1 ns (250 ohm at tt for 16 units)

xc1_ip_1 vg_i_p y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91 $ a quarter of the fixed 33 units
xc1_ip_2 vg_i_p y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_ip_3 vg_i_p y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_ip_4 vg_i_p y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_ip_b0 b0_ip y1_i_n sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00 $ 1 unit
xson_ip_b0 b0_ip trim0 vg_i_p vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsoff_ip_b0 b0_ip trim0_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the plate only
xc1_ip_b1 b1_ip y1_i_n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 $ 2 units
xson_ip_b1 b1_ip trim1 vg_i_p vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsoff_ip_b1 b1_ip trim1_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_ip_b2 b2_ip y1_i_n sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19 $ 4 units
xson_ip_b2 b2_ip trim2 vg_i_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsoff_ip_b2 b2_ip trim2_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_ip_b3 b3_ip y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82 $ 8 units
xson_ip_b3 b3_ip trim3 vg_i_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsoff_ip_b3 b3_ip trim3_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_ip_b4_1 b4_ip y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74 $ 16 units in two squares, for the common centroid
xc1_ip_b4_2 b4_ip y1_i_n sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xson_ip_b4 b4_ip trim4 vg_i_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsoff_ip_b4 b4_ip trim4_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xc1_in_1 vg_i_n y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91 $ a quarter of the fixed 33 units
xc1_in_2 vg_i_n y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_in_3 vg_i_n y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_in_4 vg_i_n y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_in_b0 b0_in y1_i_p sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00
xson_in_b0 b0_in trim0 vg_i_n vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsoff_in_b0 b0_in trim0_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_in_b1 b1_in y1_i_p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xson_in_b1 b1_in trim1 vg_i_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsoff_in_b1 b1_in trim1_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_in_b2 b2_in y1_i_p sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19
xson_in_b2 b2_in trim2 vg_i_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsoff_in_b2 b2_in trim2_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_in_b3 b3_in y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xson_in_b3 b3_in trim3 vg_i_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsoff_in_b3 b3_in trim3_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_in_b4_1 b4_in y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xc1_in_b4_2 b4_in y1_i_p sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xson_in_b4 b4_in trim4 vg_i_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsoff_in_b4 b4_in trim4_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xc1_qp_1 vg_q_p y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91 $ a quarter of the fixed 33 units
xc1_qp_2 vg_q_p y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qp_3 vg_q_p y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qp_4 vg_q_p y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qp_b0 b0_qp y1_q_n sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00
xson_qp_b0 b0_qp trim0 vg_q_p vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsoff_qp_b0 b0_qp trim0_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qp_b1 b1_qp y1_q_n sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xson_qp_b1 b1_qp trim1 vg_q_p vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsoff_qp_b1 b1_qp trim1_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qp_b2 b2_qp y1_q_n sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19
xson_qp_b2 b2_qp trim2 vg_q_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsoff_qp_b2 b2_qp trim2_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qp_b3 b3_qp y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xson_qp_b3 b3_qp trim3 vg_q_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsoff_qp_b3 b3_qp trim3_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qp_b4_1 b4_qp y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xc1_qp_b4_2 b4_qp y1_q_n sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xson_qp_b4 b4_qp trim4 vg_q_p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsoff_qp_b4 b4_qp trim4_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xc1_qn_1 vg_q_n y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91 $ a quarter of the fixed 33 units
xc1_qn_2 vg_q_n y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qn_3 vg_q_n y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qn_4 vg_q_n y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91
xc1_qn_b0 b0_qn y1_q_p sky130_fd_pr__cap_mim_m3_1 w=3.00 l=3.00
xson_qn_b0 b0_qn trim0 vg_q_n vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xsoff_qn_b0 b0_qn trim0_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qn_b1 b1_qn y1_q_p sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xson_qn_b1 b1_qn trim1 vg_q_n vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsoff_qn_b1 b1_qn trim1_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qn_b2 b2_qn y1_q_p sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19
xson_qn_b2 b2_qn trim2 vg_q_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsoff_qn_b2 b2_qn trim2_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qn_b3 b3_qn y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.82 l=8.82
xson_qn_b3 b3_qn trim3 vg_q_n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsoff_qn_b3 b3_qn trim3_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1_qn_b4_1 b4_qn y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xc1_qn_b4_2 b4_qn y1_q_p sky130_fd_pr__cap_mim_m3_1 w=8.74 l=8.74
xson_qn_b4 b4_qn trim4 vg_q_n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsoff_qn_b4 b4_qn trim4_b vocm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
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

.subckt clock clk_in clk clk_late vdd vss

* input buffer
xbufp1 clk_in_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x unit, about fo4 into the output stage and the delay driver, 0.19 ns (delay table, tt)
xbufn1 clk_in_b clk_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbufp2 clk clk_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6x unit for about 40 ff of comparator clock gates and wire, fo3
xbufn2 clk clk_in_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
cw_clk clk vss 10f $ wire estimate

* delay stages
* the delay is set by two res_high_po and mim stages, one rising and one falling at the next
* inverter, so the switching threshold cancels to first order. a bare inverter into a mim
* spreads more than 2:1 over the corners (delay table, 200 ff load), which is wider than the
* retiming window.
xdrvp1 drive1 clk_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x unit, about 4 kohm (200 ff row of the delay table), under a tenth of the resistor
xdrvn1 drive1 clk_in_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xres1 drive1 ramp1 vss sky130_fd_pr__res_high_po w=0.35 l=49.5 $ about 47 kohm, with 98 ff two stages give 8 ns at tt
xcap1 ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xdrvp2 drive2 ramp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt because the two standard vth add to 1.75 v at ss_cold (gm/id tables), above vdd
xdrvn2 drive2 ramp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xres2 drive2 ramp2 vss sky130_fd_pr__res_high_po w=0.35 l=49.5 $ equal to xres1
xcap2 ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* threshold and output buffer
xshp1 sharp1 ramp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same devices and threshold as the second stage
xshn1 sharp1 ramp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshp2 sharp2 sharp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshn2 sharp2 sharp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp clk_late sharp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x unit for two retiming clock buffers and wire, about 15 ff
xoutn clk_late sharp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_clk_late clk_late vss 5f $ wire estimate

.ends clock

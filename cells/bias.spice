.subckt bias ibias1 ibias2 ibias3 ibias4 vocm vdd vss

* beta multiplier, nfet side
* gm/id 15 at l 2 (gm/id table, tt): 0.9 uA/um, 11 um for 10 uA
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
* four units of xmn1 (k = 4), so gm of xmn1 is about 1/rb
xmn2a pb nb nr vss sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmn2b pb nb nr vss sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmn2c pb nb nr vss sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmn2d pb nb nr vss sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
* about 6.6 kohm, trimmed in simulation for 10 uA a branch at tt
xrb nr vss vss sky130_fd_pr__res_high_po w=1.41 l=27.5

* beta multiplier, pfet side with wide-swing cascodes
* low vt because the standard pfet needs 1.1 V of vsg at l 1 (gm/id table, tt)
* gm/id 10 at l 1 (gm/id table, tt): 0.84 uA/um, 12 um for 10 uA
xmp1 sp1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* gm/id 12 at l 0.5 (gm/id table, tt): 0.83 uA/um, 12 um for 10 uA
xmc1 nb vcasp sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp2 sp2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmc2 pb vcasp sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cascode gate
* copy of xmn1, 10 uA
xmn3 vcasp nb vss vss sky130_fd_pr__nfet_01v8 w=11 l=2 ad=3.19 as=3.19 pd=22.58 ps=22.58
* gm/id 6 at l 2 (gm/id table, tt): vsg 0.81 against 0.52 for the cascode, 0.27 V left for the mirror
xmpb vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.75 l=2 ad=1.96 as=1.96 pd=14.08 ps=14.08

* start-up
* kick is high while nb is low, so xms3 lifts nb until xms2 pulls kick down
* long weak pull-up: 1.1 uA at tt and 1.7 uA at ff_hot (simulated, beyond the table's l)
xms1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a quarter of xmn1: 2.5 uA at nb, twice the pull-up at every corner
xms2 kick nb vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 ad=0.81 as=0.81 pd=6.18 ps=6.18
* off in operation with vgs near -0.6 V
xms3 vdd kick nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output mirrors, two units each for 20 uA
* units of xmp1 and xmc1, flat within 1 % from 0.5 to 0.9 V at the pin
xmo1a so1a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmo1b so1b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmk1a ibias1 vcasp so1a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmk1b ibias1 vcasp so1b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmo2a so2a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmo2b so2b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmk2a ibias2 vcasp so2a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmk2b ibias2 vcasp so2b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmo3a so3a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmo3b so3b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmk3a ibias3 vcasp so3a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmk3b ibias3 vcasp so3b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmo4a so4a pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmo4b so4b pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmk4a ibias4 vcasp so4a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmk4b ibias4 vcasp so4b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* common-mode reference
* 200 kohm a leg (w 0.35, 325 ohm/sq), 4.5 uA at 1.8 V
xrt vdd vocm vss sky130_fd_pr__res_high_po w=0.35 l=200
xrl vocm vss vss sky130_fd_pr__res_high_po w=0.35 l=200
* 0.8 pf against 100 kohm, a 2 MHz corner
xcf vocm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire estimates
cw_pb pb vss 5f
cw_vcasp vcasp vss 5f

.ends bias

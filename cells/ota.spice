.subckt ota_core inp inn outp outn ctrl ibias vdd vss

* bias
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=1 ad=2.204 as=4.408 pd=15.78 ps=31.56
* gm/id 16 at l 1 (gm/id table, tt): 1.32 ua/um, 20 ua reference
xmbn vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=1 ad=2.204 as=4.408 pd=15.78 ps=31.56
* copy of the reference, 20 ua into the pfet diode
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=4.35 as=6.525 pd=31.16 ps=46.74
* gm/id 12 at l 1 (gm/id table, tt): 0.67 ua/um, 1:10 to the folding sources
xmcp vbcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=2.175 as=4.35 pd=15.58 ps=31.16
* half of the folding density, 10 ua
xmcn vbcn vbcn vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=1 ad=0.2407 as=0.2407 pd=2.24 ps=2.24
* gm/id 6 at l 1 (gm/id table, tt): vgs 0.89 v, 0.2 v over the cascode's vgs
xmpn vbcp ibias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
* half of the reference density, 10 ua
xmpp vbcp vbcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
* gm/id 8 at l 0.5 (gm/id table, tt): vsg 1.2 v, 0.2 v over the cascode's vsg

* input pair and tail
xm0 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=212.8 l=1 ad=30.86 as=33.06 pd=220.9 ps=236.7
* 14 times the reference, 280 ua; gm/id 16 keeps vdsat at 0.1 v for the cold slow corner
xm1 folda inp tail vss sky130_fd_pr__nfet_01v8_lvt w=168 l=1 ad=24.36 as=26.57 pd=174.4 ps=190.2
* gm/id 18 at l 1 (gm/id table, tt): 0.84 ua/um, 140 ua for 2.5 ms
xm2 foldb inn tail vss sky130_fd_pr__nfet_01v8_lvt w=168 l=1 ad=24.36 as=26.57 pd=174.4 ps=190.2
* as xm1

* folding sources and cascodes
xm3 folda vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 ad=43.5 as=45.79 pd=311 ps=327.4
* gm/id 12 at l 1 (gm/id table, tt): 200 ua, vdsat 0.14 v
xm4 foldb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 ad=43.5 as=45.79 pd=311 ps=327.4
* as xm3
xm5 outn vbcp folda vdd sky130_fd_pr__pfet_01v8 w=114 l=0.5 ad=16.53 as=18.89 pd=118.1 ps=134.9
* gm/id 15 at l 0.5 (gm/id table, tt): 0.53 ua/um, 60 ua, ft 550 mhz for the folding pole
xm6 outp vbcp foldb vdd sky130_fd_pr__pfet_01v8 w=114 l=0.5 ad=16.53 as=18.89 pd=118.1 ps=134.9
* as xm5
xm7 outn vbcn sinka vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=5.8 pd=20.58 ps=41.16
* gm/id 15 at l 0.5 (gm/id table, tt): 3.1 ua/um, 60 ua
xm8 outp vbcn sinkb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=2.9 as=5.8 pd=20.58 ps=41.16
* as xm7
xm9 sinka ctrl vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=4.35 as=6.525 pd=31.16 ps=46.74
* gm/id 14 at l 1 (gm/id table, tt): 2.0 ua/um, 60 ua, three times the cmfb diode
xm10 sinkb ctrl vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=4.35 as=6.525 pd=31.16 ps=46.74
* as xm9
.ends ota_core

.subckt ota_cmfb outp outn vocm ctrl ibias vdd vss

* sensing pairs
* split tails with a degeneration resistor, so that each pair stays linear over most of the output swing
xmta1 sa1 ibias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
* half of the reference density, 10 ua
xmta2 sa2 ibias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmtb1 sb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
xmtb2 sb2 ibias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.204 as=2.204 pd=15.78 ps=15.78
xrda sa1 sa2 vss sky130_fd_pr__res_high_po w=0.35 l=29.2
* 30 kohm, linear range near 10 ua times 44 kohm
xrdb sb1 sb2 vss sky130_fd_pr__res_high_po w=0.35 l=29.2
xma1 sense outp sa1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gm/id 14 at l 1 (gm/id table, tt): 2.0 ua/um, 10 ua; lvt keeps the tails out of triode at 1.62 v, -40 c
xma2 refer vocm sa2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1 sense outn sb1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb2 refer vocm sb2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* loads and control output
xmd1 sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 ad=6.38 as=8.507 pd=45.74 ps=60.99
* gm/id 12 at l 1 (gm/id table, tt): 0.46 ua/um, 20 ua, vsg 0.82 v at the cold slow corner
xmd2 refer refer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 ad=6.38 as=8.507 pd=45.74 ps=60.99
* as xmd1, keeps both pairs' drains alike
xmm ctrl sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 ad=6.38 as=8.507 pd=45.74 ps=60.99
* 1:1 copy of the sensed current
xmn ctrl ctrl vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/id 14 at l 1 (gm/id table, tt): 20 ua, a third of each output sink
.ends ota_cmfb

.subckt ota inp inn outp outn vocm ibias vdd vss
xcore inp inn outp outn ctrl ibias vdd vss ota_core
xcmfb outp outn vocm ctrl ibias vdd vss ota_cmfb
.ends ota
